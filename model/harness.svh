// Model testbench harness

real  vdd, iref;
logic en, range_hi, clk, rst_n;
real  coil, rfout, freq, idd;
logic ready;

mahos_model #(.PARAMS(PARAMS)) dut (.*);

// 50 MHz clock, first rising edge at 10 ns
initial clk = 1'b0;
always #10 clk = ~clk;

// Model supply check testbench

`timescale 1ns / 1ps

module model_supply_tb #(
    parameter PARAMS = "tests/cases/model_params_known.txt",
    parameter real VDD = 1.8
);

    // supply given in its declaration, never assigned afterwards
    real  vdd = VDD;
    real  iref = 100e-6;
    logic en = 1'b0;
    logic range_hi = 1'b0;
    logic clk = 1'b0;
    logic rst_n = 1'b0;
    real  coil, rfout, freq, idd;
    logic ready;

    mahos_model #(.PARAMS(PARAMS)) dut (.*);

    always #10 clk = ~clk;

    initial begin
        #100 $display("model_supply_tb: done");
        $finish;
    end

endmodule

// Control logic reset test
`timescale 1ns / 1ps

module logic_reset;

    logic clk = 1'bx;
    logic rst_n = 1'bx;
    logic en = 1'bx;
    logic range_hi = 1'bx;
    logic cmp = 1'bx;
    wire on_a, on_b, low_on, hold_rst, ready;

    mahos_ctrl dut (.clk, .rst_n, .en, .range_hi, .cmp, .on_a, .on_b, .low_on, .hold_rst, .ready);

    int unknowns = 0;

    task automatic count(input string name, input logic value);
        if ($isunknown(value)) begin
            unknowns++;
            $display("UNKNOWN at %0.2f ns: %s is %b with en %b, range_hi %b", $realtime, name, value, en, range_hi);
        end
    endtask

    task automatic count_keying();
        count("on_a", on_a);
        count("on_b", on_b);
        count("low_on", low_on);
        count("hold_rst", hold_rst);
        count("ready", ready);
    endtask

    // Outputs are judged at these points. ready comes from registers, so it
    // must be known from rst_n alone while en, range_hi, cmp and clk are
    // still unknown. The keying outputs are gates on en and range_hi, so
    // they are judged once those two are known, with rst_n still asserted,
    // in each of their four combinations and then with the clock running.
    initial begin
        $display("step every input unknown");
        #5;

        $display("step rst_n asserted, other inputs unknown");
        rst_n = 1'b0;
        #5;
        count("ready", ready);

        $display("step en and range_hi known, clk and cmp unknown");
        for (int code = 0; code < 4; code++) begin
            {en, range_hi} = code[1:0];
            #5;
            count_keying();
        end

        $display("step clock running, cmp unknown");
        for (int code = 0; code < 4; code++) begin
            {en, range_hi} = code[1:0];
            repeat (4) begin
                #5 clk = 1'b0;
                #5 clk = 1'b1;
            end
            #5;
            count_keying();
        end

        $display("result: %0d unknown outputs", unknowns);
        $finish;
    end

endmodule

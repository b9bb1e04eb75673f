// Mahos control logic

`timescale 1ns / 1ps

module mahos_ctrl (
    input  logic clk,
    input  logic rst_n,
    input  logic en,
    input  logic range_hi,
    input  logic cmp,
    output logic on_a,
    output logic on_b,
    output logic low_on,
    output logic hold_rst,
    output logic ready
);

    // Keying path: gates only, so the enable edge is never resampled by clk
    assign on_a     = en;
    assign on_b     = en & range_hi;
    assign low_on   = ~range_hi;
    assign hold_rst = ~en;

    // Everything below is held clear while en is low. A gap between bursts
    // shorter than two clock periods would otherwise never reach the flops,
    // and ready would carry over into a burst whose carrier is not up yet.
    // The clear is released through the synchroniser.
    logic clear_n;
    assign clear_n = rst_n & en;

    logic [1:0] en_sync;
    logic       decision;
    logic       last_decision;

    // The comparator's output changes just after each rising edge, so it is
    // captured on the falling edge, half a period away from either change.
    always_ff @(negedge clk or negedge clear_n) begin
        if (!clear_n)
            decision <= 1'b0;
        else
            decision <= cmp;
    end

    always_ff @(posedge clk or negedge clear_n) begin
        if (!clear_n) begin
            en_sync       <= 2'b00;
            last_decision <= 1'b0;
            ready         <= 1'b0;
        end else begin
            en_sync <= {en_sync[0], 1'b1};

            // count decisions only once en has been high for two edges
            if (en_sync[1]) begin
                last_decision <= decision;
                if (decision && last_decision)
                    ready <= 1'b1;
                else if (!decision && !last_decision)
                    ready <= 1'b0;
            end
        end
    end

endmodule

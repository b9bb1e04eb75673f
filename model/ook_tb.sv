// OOK pattern testbench

`timescale 1ns / 1ps

module ook_tb #(
    parameter PARAMS = "model/params/typical.txt",
    parameter SEED = 41,
    parameter BURSTS = 120
);

    localparam real PERIOD = 20.0;
    localparam real RISE_LIMIT = 300.0;
    localparam real FALL_LIMIT = 200.0;
    localparam real TAIL = 300.0;

    // Gaps and burst lengths, in 10 ps steps
    localparam int GAP_MIN = 1000;
    localparam int GAP_MAX = 30000;
    localparam int LENGTH_MIN = 15000;
    localparam int LENGTH_MAX = 40000;

    `include "harness.svh"

    // Draw from one seeded generator. $random(seed) is used because its
    // sequence is fixed by the language standard, not by the simulator.
    integer seed = SEED;

    function automatic real draw_ns(input int low, input int high);
        return 0.01 * (low + ({$random(seed)} % (high - low + 1)));
    endfunction

    // State of the present burst
    int    index = 0;
    bit    released = 0;
    logic  burst_high;
    real   gap_ns, length_ns;
    real   en_rise_at, en_fall_at;
    real   final_amplitude;
    real   half_ns, rise_ns, fall_ns;
    bit    half_seen, rise_seen, fall_seen, high_at_fall;
    string reasons = "";

    task automatic note(input string reason);
        if (reasons == "")
            reasons = reason;
        else
            reasons = {reasons, "; ", reason};
    endtask

    // Half amplitude of the carrier at rfout
    always @(dut.rfout)
        if (en === 1'b1 && !half_seen && dut.rfout >= 0.5 * final_amplitude) begin
            half_seen = 1;
            half_ns = $realtime - en_rise_at;
        end

    // Rise and fall of ready
    always @(ready) begin
        if (released && $isunknown(ready))
            note("ready is unknown");
        if (ready === 1'b1) begin
            if (en !== 1'b1)
                note($sformatf("ready rises while en is low, at %0.2f ns", $realtime));
            else if (!rise_seen) begin
                rise_seen = 1;
                rise_ns = $realtime - en_rise_at;
                if (!half_seen)
                    note($sformatf("ready rises before the carrier reaches half amplitude (%0.1f mV)",
                                   1e3 * 0.5 * final_amplitude));
            end
        end else if (ready === 1'b0 && released) begin
            if (en === 1'b1)
                note($sformatf("ready falls while en is high, %0.2f ns after en", $realtime - en_rise_at));
            else if (high_at_fall && !fall_seen) begin
                fall_seen = 1;
                fall_ns = $realtime - en_fall_at;
            end
        end
    end

    // Print one burst's record and clear its reasons
    int passed = 0;
    int failed = 0;

    function automatic string time_text(input bit seen, input real value);
        if (seen)
            return $sformatf("%0.2f", value);
        return "none";
    endfunction

    function automatic string range_name(input logic high);
        if (high)
            return "high";
        return "low";
    endfunction

    task automatic report();
        string verdict;
        if (!rise_seen)
            note("ready never rises");
        else if (rise_ns > RISE_LIMIT)
            note($sformatf("ready rises later than %0.0f ns", RISE_LIMIT));
        if (high_at_fall && !fall_seen)
            note($sformatf("ready is still high %0.2f ns after en falls", $realtime - en_fall_at));
        else if (fall_seen && fall_ns > FALL_LIMIT)
            note($sformatf("ready falls later than %0.0f ns", FALL_LIMIT));

        if (reasons == "") begin
            passed++;
            verdict = "pass";
        end else begin
            failed++;
            verdict = {"fail: ", reasons};
        end
        $display("burst %0d %s gap %0.2f en %0.2f rise %s half %s fall %s %s", index,
                 range_name(burst_high), gap_ns, length_ns, time_text(rise_seen, rise_ns),
                 time_text(half_seen, half_ns), time_text(fall_seen, fall_ns), verdict);
        reasons = "";
    endtask

    // Drive the pattern
    logic high;
    real  gap, length;

    initial begin
        en = 1'b0;
        range_hi = 1'b0;
        rst_n = 1'b0;
        iref = 100e-6;
        #1;
        vdd = dut.supply;
        $display("ook: %0d bursts, seed %0d, gaps %0.0f to %0.0f ns, lengths %0.0f to %0.0f ns, rise within %0.0f ns, fall within %0.0f ns, parameters %s",
                 BURSTS, SEED, 0.01 * GAP_MIN, 0.01 * GAP_MAX, 0.01 * LENGTH_MIN, 0.01 * LENGTH_MAX,
                 RISE_LIMIT, FALL_LIMIT, PARAMS);
        #(2 * PERIOD + 4.0);
        rst_n = 1'b1;
        released = 1;

        for (int k = 1; k <= BURSTS; k++) begin
            gap = draw_ns(GAP_MIN, GAP_MAX);
            length = draw_ns(LENGTH_MIN, LENGTH_MAX);
            high = {$random(seed)} % 2;

            // change the range halfway through the gap
            #(0.5 * gap);
            range_hi = high;
            #(0.5 * gap);
            if (k > 1)
                report();

            index = k;
            burst_high = high;
            gap_ns = gap;
            length_ns = length;
            final_amplitude = high ? dut.final_high : dut.final_low;
            half_seen = dut.rfout >= 0.5 * final_amplitude;
            half_ns = 0.0;
            rise_seen = 0;
            fall_seen = 0;
            high_at_fall = 0;
            en_rise_at = $realtime;
            en = 1'b1;

            #(length);
            high_at_fall = ready === 1'b1;
            en_fall_at = $realtime;
            en = 1'b0;
        end
        #(TAIL);
        report();

        $display("result: %0d bursts, %0d passed, %0d failed", BURSTS, passed, failed);
        $finish;
    end

endmodule

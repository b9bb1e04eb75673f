// Control logic testbench
`timescale 1ns / 1ps

module logic_tb;

    localparam real PERIOD = 20.0;
    localparam real RISE_LIMIT = 300.0;
    localparam real FALL_LIMIT = 200.0;
    localparam real RESET_LIMIT = 5.0;
    localparam real END_TIME = 20000.0;

    // The keying outputs may lag en and range_hi by this much. Inputs change
    // at least 2 ns away from a clock edge, so an output behind a register
    // would lag by 2 ns or more.
    localparam real SETTLE = 1.0;

    real vdd = 1.8;
    real iref = 100e-6;
    logic en = 1'b0;
    logic range_hi = 1'b0;
    logic clk = 1'b0;
    logic rst_n = 1'b0;
    real coil, rfout, freq, idd;
    logic ready;

    mahos_model #(.PARAMS("model/params/typical.txt")) dut (
        .vdd, .iref, .en, .range_hi, .clk, .rst_n,
        .coil, .rfout, .freq, .idd, .ready
    );

    always #(PERIOD / 2) clk = ~clk;

    // Count failures and report progress
    int failures = 0;
    string step = "start";

    task automatic fail(input string message);
        failures++;
        $display("FAIL at %0.2f ns in %s: %s", $realtime, step, message);
    endtask

    task automatic begin_step(input string name);
        step = name;
        $display("step %s at %0.1f ns", name, $realtime);
    endtask

    // Rising edge K of clk is at 10 + 20 K ns
    function automatic real edge_time(input int k);
        return PERIOD / 2 + PERIOD * k;
    endfunction

    task automatic wait_until(input int k, input real phase);
        real target;
        target = edge_time(k) + phase;
        if (target < $realtime)
            $fatal(1, "logic_tb: schedule runs backwards at %0.2f ns", $realtime);
        #(target - $realtime);
    endtask

    task automatic set_en(input logic value, input int k, input real phase);
        wait_until(k, phase);
        en = value;
    endtask

    // Record each burst
    int epoch = 0;
    bit reset_released = 0;
    bit rise_seen = 0;
    bit half_reached = 0;
    bit short_pulses = 0;
    bit hold_ready = 0;
    real final_amplitude = 0.0;
    real en_rise_at = 0.0;
    real en_fall_at = 0.0;
    real half_at = 0.0;
    real armed_at = 0.0;
    string armed_by = "en rises";
    logic previous_en = 1'b0;
    real last_ready_fall = -1.0;

    // Track the carrier's half amplitude in every burst
    always @(posedge en) begin
        en_rise_at = $realtime;
        final_amplitude = range_hi ? dut.final_high : dut.final_low;
        half_reached = dut.rfout >= 0.5 * final_amplitude;
        half_at = $realtime;
        if (ready === 1'b1 && !half_reached)
            fail("ready is still high as en rises, before the carrier reaches half amplitude");
    end

    always @(dut.rfout) begin
        if (en === 1'b1 && !half_reached && dut.rfout >= 0.5 * final_amplitude) begin
            half_reached = 1;
            half_at = $realtime;
        end
    end

    // Arm the rise limit at en rising or rst_n released
    always @(en or rst_n) begin
        epoch++;
        if (en === 1'b1 && rst_n === 1'b1) begin
            armed_at = $realtime;
            armed_by = previous_en !== 1'b1 ? "en rises" : "rst_n is released";
            rise_seen = ready === 1'b1;
            fork
                watch_rise(epoch);
            join_none
        end
        if (en === 1'b0)
            en_fall_at = $realtime;
        previous_en = en;
    end

    task automatic watch_rise(input int id);
        #(RISE_LIMIT);
        if (epoch == id && !rise_seen)
            fail($sformatf("ready does not rise within %0.0f ns", RISE_LIMIT));
    endtask

    // Check ready at each of its changes
    always @(ready) begin
        if (reset_released && $isunknown(ready))
            fail("ready is unknown");
        if (ready === 1'b1) begin
            rise_seen = 1;
            if (en !== 1'b1)
                fail("ready rises while en is low");
            else if (rst_n !== 1'b1)
                fail("ready rises while rst_n is asserted");
            else if (!half_reached)
                fail($sformatf("ready rises %0.2f ns after en, before the carrier reaches half amplitude (%0.1f mV)",
                               $realtime - en_rise_at, 1e3 * 0.5 * final_amplitude));
            else
                $display("  ready rises %0.2f ns after %s, %0.2f ns after the carrier reaches half amplitude",
                         $realtime - armed_at, armed_by, $realtime - half_at);
            if (short_pulses)
                fail("ready rises although en is never high for two rising edges of clk");
        end else if (ready === 1'b0) begin
            last_ready_fall = $realtime;
            if (hold_ready)
                fail("ready falls on one low decision");
            if (en === 1'b0 && en_fall_at > 0.0)
                $display("  ready falls %0.2f ns after en", $realtime - en_fall_at);
        end
    end

    // Check ready after en falls and after rst_n is asserted
    always @(negedge en)
        fork
            watch_fall(epoch);
        join_none

    task automatic watch_fall(input int id);
        #(FALL_LIMIT);
        if (epoch == id && ready !== 1'b0)
            fail($sformatf("ready is not low %0.0f ns after en falls", FALL_LIMIT));
    endtask

    always @(negedge rst_n)
        if (reset_released)
            fork
                watch_reset();
            join_none

    task automatic watch_reset();
        #(RESET_LIMIT);
        if (rst_n === 1'b0 && ready !== 1'b0)
            fail($sformatf("ready is not low %0.0f ns after rst_n is asserted", RESET_LIMIT));
    endtask

    // Check the keying outputs against en and range_hi
    real last_input = 0.0;

    task automatic check_keying();
        #(SETTLE);
        if (dut.ctrl.on_a !== en)
            fail($sformatf("on_a is %b with en %b", dut.ctrl.on_a, en));
        if (dut.ctrl.on_b !== (en & range_hi))
            fail($sformatf("on_b is %b with en %b and range_hi %b", dut.ctrl.on_b, en, range_hi));
        if (dut.ctrl.low_on !== ~range_hi)
            fail($sformatf("low_on is %b with range_hi %b", dut.ctrl.low_on, range_hi));
        if (dut.ctrl.hold_rst !== ~en)
            fail($sformatf("hold_rst is %b with en %b", dut.ctrl.hold_rst, en));
    endtask

    always @(en or range_hi) begin
        last_input = $realtime;
        fork
            check_keying();
        join_none
    end

    always @(dut.ctrl.on_a or dut.ctrl.on_b or dut.ctrl.low_on or dut.ctrl.hold_rst)
        if ($realtime - last_input > SETTLE)
            fail($sformatf("a keying output changes %0.2f ns after the last change of en or range_hi",
                           $realtime - last_input));

    // Force one comparator decision low from just after its rising edge
    // until just after the falling edge that captures it. The model's next
    // decision then overwrites the forced value.
    task automatic low_decisions(input int k, input int count);
        wait_until(k, 1.0);
        force dut.cmp = 1'b0;
        wait_until(k + count - 1, 11.0);
        release dut.cmp;
    endtask

    // Drive the sequence
    real forced_at;

    initial begin
        begin_step("reset");
        wait_until(3, 5.0);
        if (ready !== 1'b0)
            fail($sformatf("ready is %b during reset", ready));
        wait_until(4, 5.0);
        rst_n = 1'b1;
        reset_released = 1;

        begin_step("low range burst");
        set_en(1'b1, 5, 5.0);
        set_en(1'b0, 25, 5.0);

        begin_step("low range burst after a gap of 30 ns");
        set_en(1'b1, 26, 15.0);
        set_en(1'b0, 46, 15.0);

        begin_step("low range burst after a gap of 10 ns across a rising edge");
        set_en(1'b1, 47, 5.0);
        set_en(1'b0, 67, 5.0);

        begin_step("range change while en is low");
        wait_until(68, 15.0);
        range_hi = 1'b1;

        begin_step("high range burst");
        set_en(1'b1, 70, 5.0);
        set_en(1'b0, 90, 5.0);

        begin_step("high range burst after a gap of 30 ns");
        set_en(1'b1, 91, 15.0);
        set_en(1'b0, 111, 2.0);

        begin_step("high range burst after a gap that no clock edge sees");
        set_en(1'b1, 111, 8.0);
        set_en(1'b0, 131, 3.0);

        begin_step("high range burst after a gap that no rising edge sees");
        set_en(1'b1, 131, 17.0);

        begin_step("single low decision");
        wait_until(146, 0.0);
        if (ready !== 1'b1)
            fail("ready is not up before the single low decision");
        hold_ready = 1;
        low_decisions(146, 1);
        wait_until(149, 5.0);
        hold_ready = 0;

        begin_step("carrier lost for five decisions");
        forced_at = $realtime;
        low_decisions(160, 5);
        if (last_ready_fall < forced_at)
            fail("ready stays high after the carrier is lost");
        wait_until(180, 0.0);
        if (ready !== 1'b1)
            fail("ready does not return once the carrier is back");

        begin_step("rst_n asserted during a burst");
        wait_until(180, 5.0);
        rst_n = 1'b0;
        wait_until(183, 5.0);
        rst_n = 1'b1;
        set_en(1'b0, 200, 5.0);

        begin_step("range change back while en is low");
        wait_until(202, 15.0);
        range_hi = 1'b0;

        begin_step("low range burst after the range change");
        set_en(1'b1, 205, 5.0);
        set_en(1'b0, 225, 5.0);

        begin_step("en pulses shorter than a clock period");
        short_pulses = 1;
        set_en(1'b1, 230, 2.0);
        set_en(1'b0, 230, 8.0);
        set_en(1'b1, 235, 5.0);
        set_en(1'b0, 235, 17.0);
        set_en(1'b1, 240, 15.0);
        set_en(1'b0, 241, 5.0);
        for (int k = 245; k < 255; k++) begin
            set_en(1'b1, k, 15.0);
            set_en(1'b0, k + 1, 5.0);
        end
        for (int k = 256; k < 266; k++) begin
            set_en(1'b1, k, 5.0);
            set_en(1'b0, k, 15.0);
        end
        wait_until(268, 5.0);
        short_pulses = 0;

        begin_step("final low range burst");
        set_en(1'b1, 270, 5.0);
        set_en(1'b0, 290, 5.0);
        wait_until(305, 5.0);

        begin_step("done");
        $display("result: %0d failures", failures);
        $finish;
    end

    initial begin
        #(END_TIME);
        $display("logic_tb: stimulus did not finish by %0.0f ns", END_TIME);
        $finish;
    end

endmodule

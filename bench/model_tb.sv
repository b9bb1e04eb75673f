// Model bench: one burst in each range

`timescale 1ns / 1ps

module model_tb #(
    parameter PARAMS = "model/params/typical.txt"
);

    localparam real BURST_NS = 150.0;
    localparam real WINDOW_START_NS = 90.0;
    localparam real WINDOW_STOP_NS = 148.0;

    `include "harness.svh"

    // Mean of the rfout envelope, frequency and current over the power window
    task automatic burst(input logic high, output real amplitude, output real frequency,
                         output real current, output real t90_ns);
        real start, sum_amplitude, sum_frequency, sum_current, target;
        int  samples;
        range_hi = high;
        #5;
        en = 1'b1;
        start = $realtime;
        t90_ns = -1.0;
        target = 0.9 * (high ? dut.final_high : dut.final_low);
        sum_amplitude = 0.0;
        sum_frequency = 0.0;
        sum_current = 0.0;
        samples = 0;
        while ($realtime - start < BURST_NS) begin
            #0.01;
            if (t90_ns < 0.0 && rfout >= target)
                t90_ns = $realtime - start;
            if ($realtime - start >= WINDOW_START_NS && $realtime - start < WINDOW_STOP_NS) begin
                sum_amplitude += rfout;
                sum_frequency += freq;
                sum_current += idd;
                samples++;
            end
        end
        en = 1'b0;
        #50;
        amplitude = sum_amplitude / samples;
        frequency = sum_frequency / samples;
        current = sum_current / samples;
    endtask

    function automatic real dbm(input real amplitude);
        return 10.0 * $log10(amplitude * amplitude / (2.0 * 50.0) / 1e-3);
    endfunction

    real amplitude_high, frequency_high, current_high, t90_high;
    real amplitude_low, frequency_low, current_low, t90_low;

    initial begin
        en = 1'b0;
        range_hi = 1'b1;
        rst_n = 1'b0;
        iref = 100e-6;
        #1;
        vdd = dut.supply;
        #20;
        rst_n = 1'b1;

        $display("model: high range burst (%s)", PARAMS);
        burst(1'b1, amplitude_high, frequency_high, current_high, t90_high);
        $display("model: low range burst");
        burst(1'b0, amplitude_low, frequency_low, current_low, t90_low);

        if (amplitude_high <= 0.0 || amplitude_low <= 0.0 || t90_high < 0.0 || t90_low < 0.0)
            $fatal(1, "model: a range did not start");
        $display("p_high_dbm = %.3f", dbm(amplitude_high));
        $display("p_low_dbm = %.3f", dbm(amplitude_low));
        $display("freq_high_ghz = %.4f", frequency_high / 1e9);
        $display("freq_low_ghz = %.4f", frequency_low / 1e9);
        $display("idd_high_ma = %.3f", current_high * 1e3);
        $display("idd_low_ma = %.3f", current_low * 1e3);
        $display("t90_high_ns = %.2f", t90_high);
        $display("t90_low_ns = %.2f", t90_low);
        $display("gate_high_v = %.4f", dut.gate_final[1]);
        $display("gate_low_v = %.4f", dut.gate_final[0]);
        $finish;
    end

endmodule

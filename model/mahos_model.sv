// Mahos real-number model

`timescale 1ns / 1ps

module mahos_model #(
    parameter PARAMS = "model/params/typical.txt"
) (
    input  real  vdd,
    input  real  iref,
    input  logic en,
    input  logic range_hi,
    input  logic clk,
    input  logic rst_n,
    output real  coil,
    output real  rfout,
    output real  freq,
    output real  idd,
    output logic ready
);

    localparam int  HIGH = 1;
    localparam int  LOW = 0;
    localparam int  ROWS = 256;
    localparam real PI = 3.14159265358979;
    localparam real STEP_NS = 0.01;
    localparam real SETTLE_BAND = 1.1220184543;  // 1 dB

    // Parameters of one corner, from the model bench's runs of the extracted core
    string corner;
    real   supply;
    real   reference;
    real   current_off;
    real   threshold;
    real   drive_frequency [2];
    real   half_ns [2];
    real   kick [2];
    real   overshoot_db [2];
    real   settle_ns [2];

    // Tables of each range, numbered kind * 2 + range. The tank's, with the
    // tails off, hold gate conductance, susceptance and gate-to-rfout ratio
    // against frequency. The core's hold the fundamental gate admittance
    // less the tank's, and the legs' current, against gate amplitude.
    localparam int TANK = 0;
    localparam int CORE = 1;
    int    rows [4];
    real   abscissa [4*ROWS];
    real   column0 [4*ROWS];
    real   column1 [4*ROWS];
    real   column2 [4*ROWS];

    // Operating point of each range, solved from the tables
    real   gate_final [2];
    real   frequency_final [2];
    real   rfout_ratio [2];
    real   growth_rate [2];
    real   decay_rate [2];
    real   t90_ns [2];
    real   final_high;
    real   final_low;
    real   t90_high_ns;
    real   t90_low_ns;

    // Read the parameter file
    task automatic read_parameters();
        int    file;
        int    count;
        int    index;
        string line;
        string key;
        string name;
        real   values [5];

        file = $fopen(PARAMS, "r");
        if (file == 0)
            $fatal(1, "mahos_model: cannot open %s", PARAMS);
        rows = '{0, 0, 0, 0};
        supply = 0.0;
        threshold = -1.0;
        while ($fgets(line, file)) begin
            key = "";
            count = $sscanf(line, "%s", key);
            if (count < 1 || key.len() == 0 || key.substr(0, 0) == "#")
                continue;
            if (key == "corner") begin
                count = $sscanf(line, "%s %s", key, corner);
            end else if (key == "tank" || key == "core" || key == "envelope" || key == "drive") begin
                count = $sscanf(line, "%s %s %f %f %f %f %f", key, name, values[0], values[1], values[2], values[3], values[4]);
                if (name != "high" && name != "low")
                    $fatal(1, "mahos_model: %s: unknown range in '%s'", PARAMS, line);
                index = (name == "high") ? HIGH : LOW;
                if (key == "tank") begin
                    if (count != 6)
                        $fatal(1, "mahos_model: %s: garbled tank row '%s'", PARAMS, line);
                    add_row(TANK, index, values[0], values[1], values[2], values[3]);
                end else if (key == "core") begin
                    if (count != 6)
                        $fatal(1, "mahos_model: %s: garbled core row '%s'", PARAMS, line);
                    add_row(CORE, index, values[0], values[1], values[2], values[3]);
                end else if (key == "envelope") begin
                    if (count != 5)
                        $fatal(1, "mahos_model: %s: garbled envelope row '%s'", PARAMS, line);
                    half_ns[index] = values[0];
                    overshoot_db[index] = values[1];
                    settle_ns[index] = values[2];
                end else begin
                    if (count != 3)
                        $fatal(1, "mahos_model: %s: garbled drive row '%s'", PARAMS, line);
                    drive_frequency[index] = values[0];
                end
            end else begin
                count = $sscanf(line, "%s %f", key, values[0]);
                if (count != 2)
                    $fatal(1, "mahos_model: %s: garbled line '%s'", PARAMS, line);
                if (key == "vdd")
                    supply = values[0];
                else if (key == "iref")
                    reference = values[0];
                else if (key == "current_off")
                    current_off = values[0];
                else if (key == "threshold")
                    threshold = values[0];
                else
                    $fatal(1, "mahos_model: %s: unknown key '%s'", PARAMS, key);
            end
        end
        $fclose(file);

        foreach (rows[t])
            if (rows[t] < 3)
                $fatal(1, "mahos_model: %s lacks the tank or core table of a range", PARAMS);
        if (supply <= 0.0 || reference <= 0.0 || threshold < 0.0)
            $fatal(1, "mahos_model: %s lacks vdd, iref or threshold", PARAMS);
    endtask

    task automatic add_row(input int kind, input int r, input real x, input real a, input real b, input real c);
        int row;
        if (rows[kind*2 + r] >= ROWS)
            $fatal(1, "mahos_model: %s: more than %0d rows in a table", PARAMS, ROWS);
        row = (kind*2 + r) * ROWS + rows[kind*2 + r];
        abscissa[row] = x;
        column0[row] = a;
        column1[row] = b;
        column2[row] = c;
        rows[kind*2 + r]++;
    endtask

    function automatic real column_value(input int column, input int row);
        case (column)
            0: return column0[row];
            1: return column1[row];
            default: return column2[row];
        endcase
    endfunction

    // Linear interpolation in a table, held at its ends
    function automatic real lookup(input int kind, input int r, input int column, input real x);
        int  base, count, i;
        real fraction;
        base = (kind*2 + r) * ROWS;
        count = rows[kind*2 + r];
        if (x <= abscissa[base])
            return column_value(column, base);
        for (i = 1; i < count - 1 && x > abscissa[base + i]; i++);
        if (x >= abscissa[base + i])
            return column_value(column, base + i);
        fraction = (x - abscissa[base + i - 1]) / (abscissa[base + i] - abscissa[base + i - 1]);
        return column_value(column, base + i - 1) * (1.0 - fraction) + column_value(column, base + i) * fraction;
    endfunction

    // Lowest and highest abscissa of a table
    function automatic real lowest(input int kind, input int r);
        return abscissa[(kind*2 + r) * ROWS];
    endfunction

    function automatic real highest(input int kind, input int r);
        return abscissa[(kind*2 + r) * ROWS + rows[kind*2 + r] - 1];
    endfunction

    function automatic real g_tank(input int r, input real f);
        return lookup(TANK, r, 0, f);
    endfunction

    function automatic real b_tank(input int r, input real f);
        return lookup(TANK, r, 1, f);
    endfunction

    function automatic real h_tank(input int r, input real f);
        return lookup(TANK, r, 2, f);
    endfunction

    function automatic real g_core(input int r, input real a);
        return lookup(CORE, r, 0, a);
    endfunction

    // The core's admittance is taken at the drive frequency alone
    function automatic real b_core(input int r, input real a);
        return lookup(CORE, r, 1, a);
    endfunction

    // Frequency where the gate's susceptance crosses zero at amplitude A
    function automatic real solve_frequency(input int r, input real a);
        real low, high, middle;
        low = lowest(TANK, r);
        high = highest(TANK, r);
        if ((b_tank(r, low) + b_core(r, a)) * (b_tank(r, high) + b_core(r, a)) > 0.0)
            $fatal(1, "mahos_model: %s: no susceptance zero in the tank table of range %0d", PARAMS, r);
        repeat (60) begin
            middle = 0.5 * (low + high);
            if ((b_tank(r, low) + b_core(r, a)) * (b_tank(r, middle) + b_core(r, a)) <= 0.0)
                high = middle;
            else
                low = middle;
        end
        return 0.5 * (low + high);
    endfunction

    // Net conductance at the gate at amplitude A, at its own frequency
    function automatic real net_conductance(input int r, input real a);
        return g_tank(r, solve_frequency(r, a)) + g_core(r, a);
    endfunction

    // Amplitude where the core's conductance cancels the tank's
    function automatic real solve_amplitude(input int r);
        real low, high, middle;
        low = lowest(CORE, r);
        high = highest(CORE, r);
        if (net_conductance(r, low) >= 0.0)
            return 0.0;
        if (net_conductance(r, high) < 0.0)
            $fatal(1, "mahos_model: %s: the core still gains at the table's largest amplitude in range %0d", PARAMS, r);
        repeat (60) begin
            middle = 0.5 * (low + high);
            if (net_conductance(r, middle) < 0.0)
                low = middle;
            else
                high = middle;
        end
        return 0.5 * (low + high);
    endfunction

    // Slope of the gate's susceptance in omega, the tank's stored energy
    function automatic real susceptance_slope(input int r, input real f);
        real step;
        step = 0.005 * f;
        return (b_tank(r, f + step) - b_tank(r, f - step)) / (2.0 * PI * 2.0 * step);
    endfunction

    // Solve the operating point of each range
    task automatic solve_ranges();
        real a, f, smallest;
        for (int r = 0; r < 2; r++) begin
            a = solve_amplitude(r);
            f = solve_frequency(r, a);
            if (a <= 0.0)
                $fatal(1, "mahos_model: %s: range %0d does not start", PARAMS, r);
            gate_final[r] = a;
            frequency_final[r] = f;
            rfout_ratio[r] = h_tank(r, f);

            // envelope rates: the net conductance over the susceptance slope
            smallest = lowest(CORE, r);
            growth_rate[r] = -net_conductance(r, smallest) / susceptance_slope(r, solve_frequency(r, smallest));
            decay_rate[r] = g_tank(r, f) / susceptance_slope(r, f);
            if (growth_rate[r] <= 0.0 || decay_rate[r] <= 0.0)
                $fatal(1, "mahos_model: %s: range %0d has no growth or decay", PARAMS, r);

            // The kick is what reaches half the final amplitude at the time
            // that the transistor bursts show, when grown at the model's rate.
            kick[r] = 0.5 * a * $exp(-growth_rate[r] * half_ns[r] * 1e-9);
            t90_ns[r] = half_ns[r] + 1e9 * $ln(1.8) / growth_rate[r];
        end
        for (int r = 1; r >= 0; r--)
            $display("mahos_model: %s: %s range settles at %.3f V at the gate, %.4f GHz (core table taken at %.4f GHz), %.2f dBm",
                     PARAMS, r == HIGH ? "high" : "low", gate_final[r], frequency_final[r] / 1e9,
                     drive_frequency[r] / 1e9, 10.0 * $log10((gate_final[r] * rfout_ratio[r]) ** 2 / 100.0 / 1e-3));
        final_high = gate_final[HIGH] * rfout_ratio[HIGH];
        final_low = gate_final[LOW] * rfout_ratio[LOW];
        t90_high_ns = t90_ns[HIGH];
        t90_low_ns = t90_ns[LOW];
    endtask

    initial begin
        read_parameters();
        solve_ranges();
    end

    // Control logic, with the detector and comparator as a clocked decision
    logic on_a, on_b, low_on, hold_rst;
    logic cmp;

    mahos_ctrl ctrl (
        .clk(clk),
        .rst_n(rst_n),
        .en(en),
        .range_hi(range_hi),
        .cmp(cmp),
        .on_a(on_a),
        .on_b(on_b),
        .low_on(low_on),
        .hold_rst(hold_rst),
        .ready(ready)
    );

    real gate;
    initial cmp = 1'b0;
    always @(posedge clk)
        cmp <= #0.3 (hold_rst === 1'b0) && (gate > threshold);
    always @(posedge hold_rst)
        cmp <= 1'b0;

    // Envelope at the gate, in 10 ps steps
    int  range_index;
    real peak;
    real settle_tau;
    real phase_start;
    bit  settling;

    assign range_index = (low_on === 1'b0) ? HIGH : LOW;

    initial begin
        gate = 0.0;
        settling = 0;
    end

    always @(posedge on_a) begin
        phase_start = $realtime;
        settling = 0;
        if (gate < kick[range_index])
            gate = kick[range_index];
    end

    always begin
        wait (gate > 0.0);
        #(STEP_NS);
        if (on_a === 1'b1 && gate > 0.0) begin
            if (!settling) begin
                // grow at the small-signal rate up to the overshoot's peak
                peak = gate_final[range_index] * 10.0 ** (overshoot_db[range_index] / 20.0);
                gate = gate * $exp(growth_rate[range_index] * STEP_NS * 1e-9);
                if (gate >= peak) begin
                    gate = peak;
                    settling = 1;
                    settle_tau = settle_time_constant(range_index, $realtime - phase_start);
                end
            end else begin
                // relax onto the final amplitude
                gate = gate_final[range_index]
                       + (gate - gate_final[range_index]) * $exp(-STEP_NS / settle_tau);
            end
        end else if (on_a !== 1'b1 && gate > 0.0) begin
            // ring down at the tank's own rate
            settling = 0;
            gate = gate * $exp(-decay_rate[range_index] * STEP_NS * 1e-9);
            if (gate < 1e-4)
                gate = 0.0;
        end
    end

    // Time constant that brings the peak within 1 dB at the settling time
    function automatic real settle_time_constant(input int r, input real peak_ns);
        real excess, remaining;
        excess = 10.0 ** (overshoot_db[r] / 20.0) - 1.0;
        remaining = settle_ns[r] - peak_ns;
        if (excess <= SETTLE_BAND - 1.0 || remaining <= 0.0)
            return 1.0;
        return remaining / $ln(excess / (SETTLE_BAND - 1.0));
    endfunction

    // Outputs
    always @(gate or range_index) begin
        coil = gate;
        rfout = gate * rfout_ratio[range_index];
        freq = (gate > 0.0) ? frequency_final[range_index] : 0.0;
    end

    // Supply current: the reference, detector and comparator, and the legs
    // at the present amplitude, all scaled with the reference
    always @(gate or on_a or range_index or iref)
        idd = (iref / reference) * (current_off + ((on_a === 1'b1) ? lookup(CORE, range_index, 2, gate) : 0.0));

    // Warn outside the supply that the parameters were taken at
    real warned_vdd = -1.0;

    task automatic check_supply();
        if (vdd > 0.0 && supply > 0.0 && vdd != warned_vdd && (vdd < supply - 0.005 || vdd > supply + 0.005)) begin
            $display("mahos_model: warning: vdd %.3f V differs from the parameters' %.3f V (%s)", vdd, supply, PARAMS);
            warned_vdd = vdd;
        end
    endtask

    // Check once at time zero too, because a supply given in its declaration
    // never changes and so never wakes the always block. The #0 lets the
    // parameters and a testbench's own time-zero assignment come first.
    initial #0 check_supply();

    always @(vdd)
        check_supply();

endmodule

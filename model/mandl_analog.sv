// Real-number model of the mandl analog blocks around the logic: input buffer, duty corrector, divider, bias, DAC, line, detector, bank, duty flop and retiming.

`timescale 1ns / 1fs

module mandl_analog (
    input  wire        ref_in,
    input  wire        en,
    input  wire [3:0]  coarse,
    input  wire [63:1] unit,
    input  wire [5:0]  duty,
    output logic       clk_logic,
    output logic       dec,
    output logic [8:1] samp,
    output logic       high
);

    // FITTED CONSTANTS
    // The coarse weights and both fine levels are fitted to the DAC's own output current, and D0, K
    // and I0 to the line's delays with those weights held. A unit of current is the DAC's low fine
    // LSB over the fine law's low level, so fine_weight_low is the law's.
    real line_fixed_ns;        // D0, the part of the P0 to P8 delay that does not scale with current
    real line_gain;            // K in ns times units of current
    real base_current;         // I0
    real coarse_weight [3:0];  // w3 to w0
    real fine_weight_low;      // If below fine_law_code
    real fine_weight_high;     // If from fine_law_code up
    int  fine_law_code;
    real lag_ns;               // tau of the line current after a code step
    real pd_offset_ps;         // p8 edge less p0 edge at which the detector flips
    real pd_window_ps;         // band around the flip where the decision is random
    real bank_lag_ps;          // bank clock after the detector clock
    real p0_lag_ns;            // ref_in to P0, less one cell of the line
    real clock_lag_ns;         // ref_in to a clk_logic edge
    real flop_ready_ns;        // p0 edge to a retime flop that can take the decision
    real retime_ns;            // clk_logic edge to dec and samp
    real bias_start_ns;        // en rise to the start of the bias current
    real bias_rise_ns;         // time constant of the bias current after its start
    real dcc_step_share;       // duty step a code over the line's stage delay D/16
    real dcc_offset_ps;        // P8 fall less P4 rise at which the duty flop flips
    real dcc_window_ps;        // band around that flip where the duty flop decides at random

    real speed = 1.0;          // factor on line_gain
    int  seed = 1;
    int  duty_seed = 2;        // the duty flop draws apart, so the detector's draws do not depend on it

    logic locked_flag = 1'b0;  // the locked pin, driven by a testbench that wants the locked-error check
    logic duty_locked_flag = 1'b0;  // the same for duty_locked and the duty-error check
    int   assertion_failures = 0;

    localparam real DEAD_NS = 1.0e6;

    // PARAMETER FILE
    // Lines are "name value", with # comments. Every constant must be given exactly once.
    localparam int CONSTANTS = 24;
    localparam real FORMAT = 3.0;
    string names [CONSTANTS];
    real   values [CONSTANTS];
    bit    given [CONSTANTS];
    bit    loaded = 1'b0;

    task automatic name_constants;
        names[0] = "format";          names[1] = "line_fixed_ns";   names[2] = "line_gain";
        names[3] = "base_current";    names[4] = "coarse_weight3";  names[5] = "coarse_weight2";
        names[6] = "coarse_weight1";  names[7] = "coarse_weight0";  names[8] = "fine_weight_low";
        names[9] = "fine_weight_high"; names[10] = "fine_law_code"; names[11] = "lag_ns";
        names[12] = "pd_offset_ps";   names[13] = "pd_window_ps";   names[14] = "bank_lag_ps";
        names[15] = "p0_lag_ns";      names[16] = "clock_lag_ns";   names[17] = "flop_ready_ns";
        names[18] = "retime_ns";      names[19] = "bias_start_ns";  names[20] = "bias_rise_ns";
        names[21] = "dcc_step_share"; names[22] = "dcc_offset_ps";  names[23] = "dcc_window_ps";
    endtask

    task load(input string path);
        int    file, found, index;
        string line, name;
        real   value;

        name_constants();
        for (int i = 0; i < CONSTANTS; i++) given[i] = 1'b0;
        file = $fopen(path, "r");
        if (file == 0) $fatal(1, "mandl_analog: can't open %s", path);
        while ($fgets(line, file)) begin
            found = $sscanf(line, "%s %f", name, value);
            if (found <= 0 || name.len() == 0 || name.substr(0, 0) == "#") continue;
            if (found != 2) $fatal(1, "mandl_analog: %s: line not understood: %s", path, line);
            index = -1;
            for (int i = 0; i < CONSTANTS; i++)
                if (names[i] == name) index = i;
            if (index < 0) $fatal(1, "mandl_analog: %s: unknown constant %s", path, name);
            if (given[index]) $fatal(1, "mandl_analog: %s gives %s twice", path, name);
            given[index] = 1'b1;
            values[index] = value;
        end
        $fclose(file);
        for (int i = 0; i < CONSTANTS; i++)
            if (!given[i]) $fatal(1, "mandl_analog: %s gives no %s", path, names[i]);
        if (values[0] != FORMAT) $fatal(1, "mandl_analog: %s is of format %g, not %g", path, values[0], FORMAT);

        line_fixed_ns = values[1];
        line_gain = values[2];
        base_current = values[3];
        coarse_weight[3] = values[4];
        coarse_weight[2] = values[5];
        coarse_weight[1] = values[6];
        coarse_weight[0] = values[7];
        fine_weight_low = values[8];
        fine_weight_high = values[9];
        fine_law_code = $rtoi(values[10]);
        lag_ns = values[11];
        pd_offset_ps = values[12];
        pd_window_ps = values[13];
        bank_lag_ps = values[14];
        p0_lag_ns = values[15];
        clock_lag_ns = values[16];
        flop_ready_ns = values[17];
        retime_ns = values[18];
        bias_start_ns = values[19];
        bias_rise_ns = values[20];
        dcc_step_share = values[21];
        dcc_offset_ps = values[22];
        dcc_window_ps = values[23];

        if (values[10] != fine_law_code || fine_law_code < 1 || fine_law_code > 15)
            $fatal(1, "mandl_analog: %s gives fine_law_code %g, not a coarse code from 1 to 15", path, values[10]);
        if (line_gain <= 0.0 || base_current <= 0.0 || fine_weight_low <= 0.0 || fine_weight_high <= 0.0 ||
            lag_ns <= 0.0 || pd_window_ps < 0.0 ||
            p0_lag_ns < 0.0 || clock_lag_ns < 0.0 || flop_ready_ns < 0.0 || retime_ns < 0.0 ||
            bias_start_ns < 0.0 || bias_rise_ns <= 0.0 || dcc_step_share <= 0.0 || dcc_window_ps < 0.0)
            $fatal(1, "mandl_analog: %s holds a constant out of its range", path);
        loaded = 1'b1;
    endtask

    task automatic fail(input string what);
        assertion_failures++;
        $display("ASSERTION mandl_analog at %0.3f ns: %s", $realtime, what);
    endtask

    // DAC CURRENT
    function automatic int units_on(input logic [63:1] bits);
        units_on = 0;
        for (int k = 1; k <= 63; k++) units_on += (bits[k] === 1'b1);
    endfunction

    function automatic real fine_weight(input logic [3:0] c);
        if ((^c) === 1'bx) return fine_weight_low;
        return (c >= 4'(fine_law_code)) ? fine_weight_high : fine_weight_low;
    endfunction

    function automatic real code_current(input logic [3:0] c, input logic [63:1] bits);
        code_current = base_current + fine_weight(c) * units_on(bits);
        for (int i = 0; i < 4; i++)
            if (c[i] === 1'b1) code_current += coarse_weight[i];
    endfunction

    // The line current follows the code with a first-order lag, and the bias current scales it after en.
    real target_current = 0.0;
    real lagged_current = 0.0;
    real lag_since = 0.0;
    real enable_time = -1.0;

    function automatic real current_now(input real now);
        if (now - lag_since > 40.0 * lag_ns) return target_current;
        return target_current + (lagged_current - target_current) * $exp(-(now - lag_since) / lag_ns);
    endfunction

    function automatic real bias_share(input real now);
        real running;
        if (enable_time < 0.0) return 0.0;
        running = now - enable_time - bias_start_ns;
        if (running <= 0.0) return 0.0;
        if (running > 40.0 * bias_rise_ns) return 1.0;
        return 1.0 - $exp(-running / bias_rise_ns);
    endfunction

    function automatic real line_delay_ns(input real current);
        if (current * 1.0e6 < line_gain) return DEAD_NS;
        return line_fixed_ns + speed * line_gain / current;
    endfunction

    always @(coarse or unit) begin
        lagged_current = current_now($realtime);
        lag_since = $realtime;
        target_current = code_current(coarse, unit);
    end

    always @(en)
        if (en === 1'b1) enable_time = $realtime;
        else             enable_time = -1.0;

    // EDGES IN THE LINE
    // Each reference edge enters the line with the delay of the moment it arrives, so tap k
    // (0 to 8, P0 to P8) sees it (k + 1) eighths of that delay after p0_lag_ns, D0 being one cell.
    localparam int HISTORY = 16;
    real launch_time [HISTORY];
    real launch_delay [HISTORY];
    bit  launch_level [HISTORY];
    int  launches = 0;

    function automatic real magnitude(input real value);
        return value < 0.0 ? -value : value;
    endfunction

    function automatic real arrival(input int index, input int tap);
        return launch_time[index] + p0_lag_ns + (tap + 1) * launch_delay[index] / 8.0;
    endfunction

    // Level of tap k at a time, with the distance past its nearest edge and the level that edge sets.
    // The arrival is written out here rather than called, because this loop runs nine times a
    // clk_logic edge and a call costs Icarus more than the sum.
    task automatic tap_level(input int tap, input real when, output bit level, output real nearest_ns, output bit nearest_level);
        real latest, t, distance, nearest_distance;
        int  index;
        level = 1'b0;
        latest = -1.0e30;
        nearest_ns = 1.0e30;
        nearest_distance = 1.0e30;
        nearest_level = 1'b0;
        index = (launches - 1) % HISTORY;
        for (int back = 0; back < HISTORY && back < launches; back++) begin
            t = launch_time[index] + p0_lag_ns + (tap + 1) * launch_delay[index] / 8.0;
            distance = when - t;
            if (distance < 0.0) distance = -distance;
            if (distance < nearest_distance) begin
                nearest_ns = when - t;
                nearest_distance = distance;
                nearest_level = launch_level[index];
            end
            if (t <= when && t > latest) begin
                latest = t;
                level = launch_level[index];
            end
            index = (index == 0) ? HISTORY - 1 : index - 1;
        end
    endtask

    // A flop takes the level, except within half the window of an edge, where its chance of
    // taking the level after that edge runs linearly from 0 to 1 across the window.
    task automatic sample(input int tap, input real when, input real window_ps, inout int draws, output bit level);
        real nearest_ns, window_ns, chance;
        bit  nearest_level;
        tap_level(tap, when, level, nearest_ns, nearest_level);
        window_ns = window_ps * 1.0e-3;
        if (2.0 * magnitude(nearest_ns) < window_ns) begin
            chance = 0.5 + nearest_ns / window_ns;
            level = ((($unsigned($random(draws)) % 1000000) + 0.5) < chance * 1.0e6) ? nearest_level : !nearest_level;
        end
    endtask

    // DUTY CORRECTOR
    // The corrector moves the falling edge into the line against the rising edge by a step a code
    // from the middle code. Its adjusting current comes from the line's own bias, so the step is a
    // fixed share of the line's stage delay at the current of the moment.
    localparam int DUTY_MIDDLE = 32;

    function automatic real duty_step_ns(input real current);
        real delay;
        delay = line_delay_ns(current);
        if (delay >= DEAD_NS) return 0.0;
        return dcc_step_share * delay / 16.0;
    endfunction

    function automatic real duty_shift_ns(input real current);
        if ((^duty) === 1'bx) return 0.0;
        return (int'(duty) - DUTY_MIDDLE) * duty_step_ns(current);
    endfunction

    // REFERENCE
    real last_rise = -1.0, last_fall = -1.0, high_ns = 0.0, period_ns = 0.0;
    real line_current = 0.0;  // at the last reference edge

    always @(ref_in) begin
        if (ref_in === 1'b1 || ref_in === 1'b0) begin
            int index;
            index = launches % HISTORY;
            line_current = current_now($realtime) * bias_share($realtime);
            launch_time[index] = ref_in ? $realtime : $realtime + duty_shift_ns(line_current);
            launch_delay[index] = line_delay_ns(line_current);
            launch_level[index] = ref_in;
            launches++;
            if (ref_in) begin
                if (last_rise >= 0.0) period_ns = $realtime - last_rise;
                last_rise = $realtime;
            end else if (last_rise >= 0.0) begin
                last_fall = $realtime;
                high_ns = last_fall - last_rise;
            end
        end
    end

    // DIVIDER
    logic [1:0] divider = 2'd0;

    initial clk_logic = 1'b0;

    always @(posedge ref_in) begin
        divider <= divider + 2'd1;
        if (divider[0]) clk_logic <= #(clock_lag_ns) ~clk_logic;
    end

    // DETECTOR, BANK AND RETIMING
    // At a clk_logic edge each retime flop holds what its flop took at the last p0 edge early
    // enough to be ready, so that edge is found and the samples are taken there.
    initial begin
        dec = 1'b0;
        samp = '0;
    end

    function automatic real latest_rise(input int tap, input real latest_time);
        real t;
        latest_rise = -1.0;
        for (int index = 0; index < HISTORY && index < launches; index++) begin
            t = launch_time[index] + p0_lag_ns + (tap + 1) * launch_delay[index] / 8.0;
            if (launch_level[index] && t <= latest_time && t > latest_rise) latest_rise = t;
        end
    endfunction

    always @(posedge clk_logic) begin
        real p0_edge;
        bit  decision;
        bit  bank [8:1];
        p0_edge = latest_rise(0, $realtime - flop_ready_ns);
        if (p0_edge >= 0.0) begin
            sample(8, p0_edge + pd_offset_ps * 1.0e-3, pd_window_ps, seed, decision);
            for (int k = 1; k <= 8; k++) sample(k, p0_edge + bank_lag_ps * 1.0e-3, pd_window_ps, seed, bank[k]);
            dec <= #(retime_ns) decision;
            for (int k = 1; k <= 8; k++) samp[k] <= #(retime_ns) bank[k];
        end
    end

    // The duty flop takes P8 at the P4 edge, and its retime flop takes it like the others.
    initial high = 1'b0;

    always @(posedge clk_logic) begin
        real p4_edge;
        bit  taken;
        p4_edge = latest_rise(4, $realtime - flop_ready_ns);
        if (p4_edge >= 0.0) begin
            sample(8, p4_edge + dcc_offset_ps * 1.0e-3, dcc_window_ps, duty_seed, taken);
            high <= #(retime_ns) taken;
        end
    end

    // LOCKED RUNS
    // The longest run of equal decisions while locked_flag is set, from the retimed levels that
    // the logic takes at each clk_logic edge, decoded as the logic decodes them.
    int longest_locked_run = 0;
    int locked_decisions = 0;
    int locked_run = 0;
    bit run_long = 1'b0;

    always @(posedge clk_logic) begin
        bit under, over, long_decision;
        under = ~|samp;
        over = samp[1] | |(samp[6:1] & ~samp[7:2]);
        long_decision = over | (!under & !dec);
        if (locked_flag !== 1'b1) begin
            locked_run = 0;
        end else begin
            locked_decisions++;
            locked_run = (locked_run > 0 && long_decision == run_long) ? locked_run + 1 : 1;
            run_long = long_decision;
            if (locked_run > longest_locked_run) longest_locked_run = locked_run;
        end
    end

    // PHASE AND DUTY ERROR
    // P8 from one reference edge against P0 from the next, as the loop bench measures it, and the
    // high time of P8 from the last whole pulse against half the period
    real phase_error_ps = 0.0;
    real fine_step_ps = 0.0;  // at the last reference edge while locked_flag is set
    real duty_error_ps = 0.0;
    real duty_step_ps = 0.0;  // at the last reference edge while duty_locked_flag is set

    always @(posedge ref_in) begin
        int newest, previous;
        #0;
        newest = (launches - 1) % HISTORY;
        previous = (launches - 3) % HISTORY;
        if (launches >= 3 && launch_level[newest] && launch_level[previous]) begin
            phase_error_ps = (arrival(previous, 8) - arrival(newest, 0)) * 1.0e3;
        end
    end

    // Called at a rising reference edge, after its launch. A DAC code that moves between the two
    // edges of a pulse moves its fall at P8 by up to a fine step, more than the duty limit at 200 MHz.
    // That is the loop's own dither, not the corrector's error, so the part that the change of line
    // delay adds between the two edges is taken out.
    function automatic real last_duty_error_ps();
        int newest, fall, previous;
        newest = (launches - 1) % HISTORY;
        fall = (launches - 2) % HISTORY;
        previous = (launches - 3) % HISTORY;
        if (launches < 3 || !launch_level[newest] || launch_level[fall] || !launch_level[previous] || period_ns <= 0.0)
            return duty_error_ps;
        return (arrival(fall, 8) - arrival(previous, 8) - 9.0 * (launch_delay[fall] - launch_delay[previous]) / 8.0
                - period_ns / 2.0) * 1.0e3;
    endfunction

    always @(posedge ref_in) begin
        #0;
        duty_error_ps = last_duty_error_ps();
    end

    // ASSERTIONS
    bit   codes_known = 1'b0;
    logic [3:0] last_coarse;
    int   last_units;

    // With no unknown bit, a thermometer code is one less than a power of two.
    always @(posedge clk_logic) begin
        int units;
        if (!loaded) fail("no constants loaded");
        if ((^{coarse, unit, duty, en}) === 1'bx) begin
            fail($sformatf("unknown code or en (coarse %b, unit %b, duty %b, en %b)", coarse, unit, duty, en));
        end else begin
            units = $countones(unit);
            if (((unit + 63'd1) & unit) != 63'd0) fail("unit code is not a thermometer");
            if (codes_known && coarse == last_coarse && ((last_units == 63 && units == 0) || (last_units == 0 && units == 63)))
                fail("the fine counter wrapped");
            codes_known = 1'b1;
            last_coarse = coarse;
            last_units = units;
        end
    end

    // A starved inverter much slower than the pulse it passes can swallow it. The check waits for the
    // bias to settle, since the line is expected to drop pulses while the bias starts.
    always @(posedge ref_in) begin
        real settled_after, stage_ns;
        #0;
        settled_after = bias_start_ns + 5.0 * bias_rise_ns;
        if (enable_time >= 0.0 && $realtime - enable_time > settled_after && high_ns > 0.0) begin
            stage_ns = line_delay_ns(line_current) / 16.0;
            if (stage_ns > high_ns / 3.0)
                fail($sformatf("inverter delay %0.1f ps over a third of the %0.1f ps high time", stage_ns * 1.0e3, high_ns * 1.0e3));
        end
    end

    always @(posedge ref_in) begin
        #0;
        if (locked_flag === 1'b1) begin
            fine_step_ps = (line_delay_ns(line_current) - line_delay_ns(line_current + fine_weight(coarse))) * 1.0e3;
            if (magnitude(phase_error_ps) > 2.0 * fine_step_ps + 10.0)
                fail($sformatf("P8 error %0.1f ps while locked, fine step %0.1f ps", phase_error_ps, fine_step_ps));
        end
    end

    always @(posedge ref_in) begin
        #0;
        if (duty_locked_flag === 1'b1) begin
            real error_ps;
            error_ps = last_duty_error_ps();
            duty_step_ps = duty_step_ns(line_current) * 1.0e3;
            if (magnitude(error_ps) > 2.0 * duty_step_ps + 10.0)
                fail($sformatf("P8 duty error %0.1f ps while duty_locked, duty step %0.1f ps", error_ps, duty_step_ps));
        end
    end

endmodule

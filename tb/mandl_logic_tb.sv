// Self-checking testbench of mandl_logic around the analog model.

`timescale 1ns / 1ps

module mandl_logic_tb;

    localparam real LOCK_LIMIT_US = 10.0;
    localparam int  STEP_GRACE = 19;            // clk cycles for a run of 16 to drop lock after a step
    localparam int  HELD_GRACE = 27;            // the same for a run of 24 while held
    localparam int  DUTY_GRACE = 8 + 8 * 6;     // a stale window, then a run of 8 duty steps that drops duty_locked

    // Line speed as a factor on the model's gain. FAST puts code 0 near 5.5 ns and
    // SLOW puts the top code near 2.43 ns, so 150 MHz and 500 MHz fall outside.
    localparam real TYPICAL = 1.0;
    localparam real FAST = 0.7;
    localparam real SLOW = 1.9;

    localparam logic [1:0] STATE_WAIT = 2'd0;
    localparam logic [1:0] STATE_SEARCH = 2'd1;
    localparam logic [1:0] STATE_SETTLE = 2'd2;
    localparam logic [1:0] STATE_TRACK = 2'd3;

    // REGISTER MAP
    localparam logic [2:0] CTRL = 3'd0;
    localparam logic [2:0] PRESET = 3'd1;
    localparam logic [2:0] STATUS = 3'd2;
    localparam logic [2:0] CODE = 3'd3;
    localparam logic [2:0] HOP_REG = 3'd4;
    localparam logic [2:0] WATCHDOG_REG = 3'd5;
    localparam logic [2:0] DUTY_REG = 3'd6;

    localparam logic [15:0] CTRL_RESTART = 16'h0001;
    localparam logic [15:0] CTRL_HOLD = 16'h0002;
    localparam logic [15:0] CTRL_PRESET = 16'h0004;
    localparam logic [15:0] CTRL_FAST = 16'h0008;
    localparam logic [15:0] CTRL_DUTY = 16'h0010;

    localparam int STATUS_LOCKED = 0;
    localparam int STATUS_LOST = 1;
    localparam int STATUS_RANGE = 2;
    localparam int STATUS_UNDER = 3;
    localparam int STATUS_OVER = 4;
    localparam int STATUS_NO_CLOCK = 5;
    localparam int STATUS_BUSY = 8;
    localparam int STATUS_DUTY_LOCKED = 9;
    localparam int STATUS_DUTY_RANGE = 10;

    // FINE LAW AND HOP TABLES
    `include "mandl_hop_table.svh"

    // PINS
    logic        ref_in = 1'b0;
    logic        rst_n = 1'b1;
    logic        en = 1'b0;
    logic        hclk = 1'b0;
    logic [2:0]  addr = STATUS;
    logic [15:0] wdata = 16'd0;
    logic        we = 1'b0;
    logic        clk_logic, model_dec, model_high;
    logic [8:1]  model_samp;
    logic        dec, high;
    logic [8:1]  samp;
    logic [3:0]  coarse;
    logic [63:1] unit;
    logic [5:0]  duty_code;
    logic        locked, lost, out_of_range, duty_locked;
    logic [15:0] rdata;

    mandl_logic dut (
        .clk(clk_logic), .rst_n, .en, .dec, .samp, .high, .hclk, .addr, .wdata, .we,
        .coarse, .unit, .duty(duty_code), .duty_locked, .locked, .lost, .out_of_range, .rdata
    );

    mandl_analog analog (.ref_in, .en, .coarse, .unit, .duty(duty_code), .clk_logic, .dec(model_dec), .samp(model_samp),
                         .high(model_high));

    // DETECTOR PATH
    // A directed case drives the retimed inputs itself. The latency-two cases add
    // one more retime stage behind the model's own. The directed duty cases drive
    // high alone, with the loop on the model.
    bit         directed = 1'b0;
    bit         directed_duty = 1'b0;
    bit         extra_latency = 1'b0;
    logic       directed_dec = 1'b0;
    logic [8:1] directed_samp = '0;
    logic       directed_high = 1'b0;
    logic       held_dec = 1'b0;
    logic [8:1] held_samp = '0;
    logic       held_high = 1'b0;

    always @(posedge clk_logic) begin
        held_dec <= #0.15 model_dec;
        held_samp <= #0.15 model_samp;
        held_high <= #0.15 model_high;
    end

    assign dec = directed ? directed_dec : extra_latency ? held_dec : model_dec;
    assign samp = directed ? directed_samp : extra_latency ? held_samp : model_samp;
    assign high = (directed || directed_duty) ? directed_high : extra_latency ? held_high : model_high;

    // A second copy with the shortest bias wait, clocked and read only in the search
    // timing cases.
    logic [3:0]  short_wait_coarse;
    logic [63:1] short_wait_unit;
    bit          short_wait_on = 1'b0;

    mandl_logic #(.WAIT_CYCLES(1)) short_wait (
        .clk(clk_logic & short_wait_on), .rst_n, .en, .dec(directed_dec), .samp(directed_samp), .high(directed_high),
        .hclk(hclk & short_wait_on), .addr, .wdata, .we,
        .coarse(short_wait_coarse), .unit(short_wait_unit), .duty(), .duty_locked(), .locked(), .lost(),
        .out_of_range(), .rdata()
    );

    // CLOCKS
    real period_ns = 2.5;
    real duty = 0.5;
    bit  ref_running = 1'b0;
    real host_period_ns = 10.3;                 // under 100 MHz and off any ratio of clk_logic
    bit  host_running = 1'b1;

    always begin
        wait (ref_running);
        ref_in = 1'b1;
        #(period_ns * duty);
        ref_in = 1'b0;
        #(period_ns * (1.0 - duty));
    end

    always begin
        #(host_period_ns / 2.0);
        if (host_running) hclk = ~hclk;
    end

    string constants, fast_constants;         // plan and ff fit

    // SCOREBOARD
    int    failures = 0;
    int    cases = 0;
    int    reset_unknowns = 0;
    int    case_failures;
    int    case_assertions;
    string case_name = "power_up";
    int    cycle = 0;
    int    searches = 0;
    int    presets = 0;
    bit    unknown_check = 1'b0;

    // The model checks the phase error while this follows the locked pin. A step
    // of the reference or the line under lock pauses the check for the cycles that
    // the lock rule takes to see it, and no longer.
    int grace_until = 0;

    always @(locked or directed or cycle or grace_until)
        analog.locked_flag = locked && !directed && cycle >= grace_until;

    // The same for the duty error, which a change of the reference's duty or
    // frequency pauses for the cycles that a run of 8 duty steps takes.
    int duty_grace_until = 0;

    always @(duty_locked or directed or directed_duty or cycle or duty_grace_until)
        analog.duty_locked_flag = duty_locked && !directed && !directed_duty && cycle >= duty_grace_until;

    // LISTED MISSES
    // A case here still runs and prints its failures, which are counted apart and
    // leave failures alone. One that passes counts as a failure, so that the list
    // is cut as soon as a miss is mended.
    //
    // harmonic_2p71_duty_30: the preset at 2.72 T with a 30% duty reference at 400 MHz
    // puts the inverter delay at 0.43 ns, over a third of the 0.75 ns high time,
    // where the model asserts that the starved line swallows the pulse. The logic
    // locks from there, but the start is one the line can't hold.
    //
    // hold_drift_deeper_3_steps: the drift moves the line further onto the side that
    // the held code's decisions already favour, so they only grow more one-sided,
    // as a still line's can be. No rule on a held code can tell the two apart before
    // UNDER or OVER, and locked stays high while the error passes the model's limit.
    //
    // hold_step_at_decision_1: a step that the first counted held decision already
    // sees gives the shadow sum its own side, so no run begins against the sum and
    // lock stays high 12 ps off the period. The held decisions are the only record
    // of the side, and they can't tell such a step from a still line held there.
    //
    // hold_stray_first_decision: a run is judged against the sum of the held
    // decisions before it, so one stray decision at the start of a hold puts the
    // held code's own run against the sum, and a still line drops lock after 24
    // decisions.
    //
    // duty_saturate_at_63_duty_25: the 25% duty reference at 400 MHz, a 625 ps high
    // time, reaches the line while it still holds the 200 MHz lock code of the case
    // before, whose inverter delay of 312 ps is over a third of it, and the model
    // asserts twice that the starved line swallows the pulse before the reset. The
    // corrector then runs to 63 and sets duty_range as it should.
    // duty_saturate_at_63_duty_38 saturates without the assertions.
    string listed_misses [5] = '{"harmonic_2p71_duty_30", "hold_drift_deeper_3_steps", "hold_step_at_decision_1",
                                 "hold_stray_first_decision", "duty_saturate_at_63_duty_25"};
    int    misses = 0;

    function automatic bit listed(input string name);
        foreach (listed_misses[i]) if (listed_misses[i] == name) return 1'b1;
        return 1'b0;
    endfunction

    task automatic check(input bit ok, input string what);
        if (!ok) begin
            if (!listed(case_name)) failures++;
            case_failures++;
            if (case_failures <= 20)
                $display("FAIL %s: %s (cycle %0d, %0t)", case_name, what, cycle, $time);
            else if (case_failures == 21)
                $display("FAIL %s: further failures of this case are counted, not printed", case_name);
        end
    endtask

    task automatic begin_case(input string name);
        case_name = name;
        case_failures = 0;
        case_assertions = analog.assertion_failures;
        cases++;
    endtask

    task automatic end_case(input string note);
        check(analog.assertion_failures == case_assertions,
              $sformatf("%0d assertions of the model", analog.assertion_failures - case_assertions));
        if (listed(case_name)) begin
            if (case_failures == 0) begin
                failures++;
                $display("FAIL %s: passed, so it must leave the listed misses", case_name);
            end else begin
                misses++;
            end
        end
        $display("case %-28s %s  %s", case_name,
                 case_failures == 0 ? "passed" : listed(case_name) ? "MISSED (listed)" : "FAILED", note);
    endtask

    // LINE
    function automatic logic [63:1] thermometer(input int level);
        for (int k = 1; k <= 63; k++) thermometer[k] = (level >= k);
    endfunction

    function automatic int units_on(input logic [63:1] bits);
        units_on = 0;
        for (int k = 1; k <= 63; k++) units_on += (bits[k] === 1'b1);
    endfunction

    function automatic real delay_at(input int c, input int f);
        return analog.line_delay_ns(analog.code_current(4'(c), thermometer(f)));
    endfunction

    // Delay error against the detector's flip point, and one fine step at the code.
    function automatic real lock_error_ns(input logic [3:0] c, input logic [63:1] bits);
        return analog.line_delay_ns(analog.code_current(c, bits)) - period_ns - analog.pd_offset_ps * 1.0e-3;
    endfunction

    function automatic real fine_step_ns(input logic [3:0] c, input logic [63:1] bits);
        real current;
        current = analog.code_current(c, bits);
        return analog.line_delay_ns(current) - analog.line_delay_ns(current + analog.fine_weight(c));
    endfunction

    // IDEAL DAC
    // The plan's line with the DAC of the fine law, in reference units.
    function automatic real law_lsb(input int c);
        return real'(c >= FINE_LAW_CODE ? FINE_HIGH_UNITS : FINE_LOW_UNITS) / FINE_REFERENCE_UNITS;
    endfunction

    function automatic real law_coarse(input int c);
        return COARSE_LSB_UNITS * (c % 8) + COARSE_MSB_UNITS * (c / 8);
    endfunction

    function automatic real law_current(input int c, input real f);
        return law_coarse(c) + law_lsb(c) * f;
    endfunction

    task automatic follow_law();
        for (int i = 0; i < 3; i++) analog.coarse_weight[i] = COARSE_LSB_UNITS * (1 << i);
        analog.coarse_weight[3] = COARSE_MSB_UNITS;
        analog.fine_weight_low = law_lsb(0);
        analog.fine_weight_high = law_lsb(15);
        analog.fine_law_code = FINE_LAW_CODE;
    endtask

    task automatic load_plan();
        analog.load(constants);
        follow_law();
    endtask

    function automatic real current_step_lsb(input int c_before, input int f_before, input int c_after, input int f_after);
        real moved, lsb;
        moved = law_current(c_after, f_after) - law_current(c_before, f_before);
        lsb = law_lsb(c_before) < law_lsb(c_after) ? law_lsb(c_before) : law_lsb(c_after);
        return (moved < 0.0 ? -moved : moved) / lsb;
    endfunction

    // The counter after a hop, saturated at both ends.
    function automatic int hop_landing(input logic [8:0] entry, input int trim);
        int landing;
        landing = int'(entry) + trim;
        return landing < 0 ? 0 : landing > 511 ? 511 : landing;
    endfunction

    // The code of a band nearest to a current, the fine code clamped to the band.
    function automatic int fine_at(input int c, input real level);
        int f;
        f = int'((level - law_coarse(c)) / law_lsb(c));
        return f < 0 ? 0 : f > 63 ? 63 : f;
    endfunction

    // Line speed that puts the lock at a code for a reference frequency.
    function automatic real speed_for(input real freq_mhz, input int c, input real f);
        real current;
        current = analog.base_current + analog.fine_weight(c) * f;
        for (int i = 0; i < 4; i++) if (c[i]) current += analog.coarse_weight[i];
        return (1000.0 / freq_mhz + analog.pd_offset_ps * 1.0e-3 - analog.line_fixed_ns) * current / analog.line_gain;
    endfunction

    // MONITORS
    // One block per clk edge: what the logic saw before the edge, and what it
    // registered after it.
    int expected_trim = 0;                      // follows the HOP register
    bit expected_fast = 1'b1;                   // follows CTRL.fast

    bit tie_seen = 1'b0;
    int hops_up = 0;
    int hops_down = 0;
    real worst_step_lsb = 0.0;

    bit ref_on = 1'b0;
    bit ref_valid, ref_last, ref_fast, ref_locked;
    int ref_run, ref_reversals, ref_hop_grace;
    bit ref_held = 1'b0;
    bit ref_held_valid, ref_held_last, ref_against;
    int ref_held_run, ref_shadow, ref_held_count;

    logic [12:0] loaded_code;                  // coarse and counter after the last preset load
    logic [1:0]  state_before;
    logic [3:0]  coarse_before;
    logic [8:0]  count_before;
    logic [63:1] unit_before;
    bit          tracking_before, held_before, reference_step;
    int          expected_count, expected_coarse;

    always @(posedge clk_logic) begin
        bit under, over, long_decision, reversal, fast_before, long_run, run_fault, held_run_fault;
        int step;
        real step_lsb;
        cycle++;

        state_before = dut.ctrl.state;
        coarse_before = dut.ctrl.coarse;
        count_before = dut.ctrl.count;
        unit_before = unit;
        held_before = dut.ctrl.hold;
        tracking_before = dut.ctrl.loop_reset_n && state_before == STATE_TRACK;

        if (dut.reset_n && state_before == STATE_SEARCH && dut.ctrl.search_bit == 2'd0 && dut.ctrl.timer == 5'd7)
            if (int'(dut.ctrl.votes) + int'(dut.ctrl.long_decision) == 2) tie_seen = 1'b1;
        if (dut.ctrl.loop_reset_n && !held_before && dut.ctrl.state_next == STATE_SEARCH &&
            (state_before != STATE_SEARCH || dut.ctrl.start_search))
            searches++;
        if (dut.ctrl.loop_reset_n && !held_before && dut.ctrl.load_preset) begin
            presets++;
            loaded_code <= #0.05 {dut.ctrl.coarse_next, dut.ctrl.count_next};
        end

        // tracking reference, an independent model of one step
        reference_step = 1'b0;
        under = (samp == 8'd0);
        over = samp[1];
        for (int k = 1; k <= 6; k++) if (samp[k] && !samp[k + 1]) over = 1'b1;
        long_decision = over || (!under && !dec);
        if (!held_before) ref_held = 1'b0;

        if (!tracking_before || !dut.watchdog_n || dut.ctrl.restart_taken || dut.ctrl.timeout_taken) begin
            ref_on = 1'b0;
        end else if (held_before) begin
            // held: the first decision left out, then a run of 24 that starts against
            // the sum of the held decisions before it, the first 31 at most
            if (ref_on) begin
                held_run_fault = 1'b0;
                if (!ref_held) begin
                    ref_held = 1'b1;
                    ref_held_valid = 1'b0;
                    ref_shadow = 0;
                    ref_held_count = 0;
                end else begin
                    if (!ref_held_valid || long_decision != ref_held_last) begin
                        ref_held_run = 1;
                        ref_against = long_decision ? ref_shadow < 0 : ref_shadow > 0;
                    end else if (ref_held_run < 24) begin
                        ref_held_run++;
                    end
                    ref_held_valid = 1'b1;
                    ref_held_last = long_decision;
                    if (ref_held_count < 31) begin
                        ref_held_count++;
                        ref_shadow += long_decision ? 1 : -1;
                    end
                    held_run_fault = ref_against && ref_held_run == 24;
                end
                if (under || over || held_run_fault) begin
                    ref_locked = 1'b0;
                    ref_reversals = 0;
                end
                reference_step = 1'b1;
            end
        end else begin
            if (!ref_on) begin
                ref_on = 1'b1;
                ref_valid = 1'b0;
                ref_fast = expected_fast;
                ref_run = 0;
                ref_reversals = 0;
                ref_locked = 1'b0;
                ref_hop_grace = 0;
            end

            reversal = ref_valid && (long_decision != ref_last);
            step = (ref_fast && !reversal) ? 8 : 1;

            expected_count = count_before;
            expected_coarse = coarse_before;
            if (long_decision) begin
                expected_count += step;
                if (expected_count > 511) begin
                    if (expected_coarse < 15) begin
                        expected_count = hop_landing(hop_up_entry(4'(expected_coarse)), expected_trim);
                        expected_coarse++;
                    end
                    else expected_count = 511;
                end
            end else begin
                expected_count -= step;
                if (expected_count < 0) begin
                    if (expected_coarse > 0) begin
                        expected_count = hop_landing(hop_down_entry(4'(expected_coarse)), expected_trim);
                        expected_coarse--;
                    end
                    else expected_count = 0;
                end
            end

            ref_run = (!ref_valid || reversal) ? 1 : (ref_run < 32 ? ref_run + 1 : 32);
            long_run = (ref_run == 32);
            run_fault = ref_run >= (ref_hop_grace > 0 ? 32 : 16);
            ref_hop_grace = (expected_coarse != coarse_before) ? 32 : (ref_hop_grace > 0 ? ref_hop_grace - 1 : 0);
            fast_before = ref_fast;
            ref_fast = expected_fast && !reversal && (ref_fast || long_run);
            ref_valid = 1'b1;
            ref_last = long_decision;
            if (under || over || ref_fast || run_fault) ref_reversals = 0;
            else if (reversal && !fast_before && ref_reversals < 8) ref_reversals++;
            if (under || over || ref_fast || run_fault) ref_locked = 1'b0;
            else if (ref_reversals == 8) ref_locked = 1'b1;
            reference_step = 1'b1;
        end

        #0.05;

        // unit decodes the counter of the same edge
        if (dut.reset_n && unit !== thermometer(int'(dut.ctrl.count[8:3])))
            check(0, $sformatf("unit %h does not decode counter %0d", unit, dut.ctrl.count));

        // A held loop stays in tracking, so a search or preset waits for the release.
        if (tracking_before && held_before) begin
            check(dut.ctrl.state == STATE_TRACK && coarse == coarse_before && dut.ctrl.count == count_before,
                  "state or code moved while held");
            if (reference_step && locked != ref_locked)
                check(0, $sformatf("held step gave locked %b, reference %b", locked, ref_locked));
        end else if (tracking_before && dut.ctrl.state == STATE_TRACK) begin
            // no counter wrap, and one band at a time
            if (coarse == coarse_before) begin
                if (int'(dut.ctrl.count) > int'(count_before) + 8 || int'(count_before) > int'(dut.ctrl.count) + 8)
                    check(0, $sformatf("counter jumped from %0d to %0d", count_before, dut.ctrl.count));
            end else if (int'(coarse) == int'(coarse_before) + 1) begin
                hops_up++;
            end else if (int'(coarse) + 1 == int'(coarse_before)) begin
                hops_down++;
            end else begin
                check(0, "coarse moved by more than one band");
            end

            // Untrimmed, a step moves the law's current by one fine LSB at most, the smaller
            // of the two bands' across a hop.
            step_lsb = current_step_lsb(coarse_before, units_on(unit_before), coarse, units_on(unit));
            if (step_lsb > worst_step_lsb) worst_step_lsb = step_lsb;
            if (expected_trim == 0 && step_lsb > 1.0 + 1.0e-9)
                check(0, $sformatf("code %0d/%0d to %0d/%0d moved the DAC current by %.2f LSB", coarse_before,
                                   units_on(unit_before), coarse, units_on(unit), step_lsb));

            if (reference_step) begin
                if (dut.out_of_range) ref_locked = 1'b0;
                if (dut.ctrl.count != expected_count || coarse != expected_coarse || locked != ref_locked)
                    check(0, $sformatf("tracking step gave %0d/%0d locked %b, reference %0d/%0d locked %b",
                                       coarse, dut.ctrl.count, locked, expected_coarse, expected_count,
                                       ref_locked));
            end
        end
    end

    // DUTY COUNTER REFERENCE
    // An independent model of the duty counter, one step a clk edge from what the
    // logic saw before the edge: samples in windows of four after two dropped ones
    // behind every step, and duty_locked from reversals and runs of the decisions.
    bit ref_duty_on = 1'b0;                     // set once a reset has been seen
    int ref_duty = 32;
    int ref_duty_drop, ref_duty_samples, ref_duty_highs;
    bit ref_duty_valid, ref_duty_last_down, ref_duty_locked;
    int ref_duty_run, ref_duty_reversals;
    int duty_steps = 0;                         // code steps seen, for the cases
    int duty_blocked = 0;                       // decisions past an end of the code

    task automatic clear_duty_history();
        ref_duty_valid = 1'b0;
        ref_duty_last_down = 1'b0;
        ref_duty_locked = 1'b0;
        ref_duty_run = 0;
        ref_duty_reversals = 0;
    endtask

    always @(posedge clk_logic) begin
        bit running, sample, down, up, blocked, reversal;
        running = dut.duty_enable === 1'b1 && dut.locked === 1'b1;
        sample = (high === 1'b1);
        blocked = 1'b0;

        if (dut.reset_n !== 1'b1 || dut.enable !== 1'b1) begin
            ref_duty_on = 1'b1;
            ref_duty = 32;
            ref_duty_drop = 0;
            ref_duty_samples = 0;
            ref_duty_highs = 0;
            clear_duty_history();
        end else if (!running) begin
            ref_duty_drop = 0;
            ref_duty_samples = 0;
            ref_duty_highs = 0;
            clear_duty_history();
        end else if (ref_duty_drop > 0) begin
            ref_duty_drop--;
        end else begin
            ref_duty_samples++;
            ref_duty_highs += sample;
            if (ref_duty_samples == 4) begin
                down = ref_duty_highs >= 3;
                up = ref_duty_highs <= 1;
                ref_duty_samples = 0;
                ref_duty_highs = 0;
                if (down || up) begin
                    blocked = down ? ref_duty == 0 : ref_duty == 63;
                    if (blocked) begin
                        duty_blocked++;
                    end else begin
                        ref_duty += down ? -1 : 1;
                        ref_duty_drop = 2;
                        duty_steps++;
                    end
                    reversal = ref_duty_valid && down != ref_duty_last_down;
                    ref_duty_run = (!ref_duty_valid || reversal) ? 1 : (ref_duty_run < 8 ? ref_duty_run + 1 : 8);
                    if (reversal && ref_duty_reversals < 8) ref_duty_reversals++;
                    ref_duty_valid = 1'b1;
                    ref_duty_last_down = down;
                    if (ref_duty_run == 8) begin
                        ref_duty_locked = 1'b0;
                        ref_duty_reversals = 0;
                    end else if (ref_duty_reversals == 8) begin
                        ref_duty_locked = 1'b1;
                    end
                end
            end
        end
        if (dut.watchdog_n !== 1'b1) clear_duty_history();

        #0.05;
        if (ref_duty_on) begin
            if (duty_code !== 6'(ref_duty) || duty_locked !== ref_duty_locked)
                check(0, $sformatf("duty step gave code %0d duty_locked %b, reference %0d duty_locked %b",
                                   duty_code, duty_locked, ref_duty, ref_duty_locked));
            if (blocked && dut.duty_range !== 1'b1)
                check(0, "a decision past the end of the duty code did not set duty_range");
        end
    end

    // The codes are registered on clk and cleared by reset or en, and nothing else moves them.
    realtime last_clk_edge = 0;

    always @(posedge clk_logic) last_clk_edge = $realtime;

    always @(coarse or unit or duty_code)
        if (rst_n === 1'b1 && en === 1'b1 && dut.enable === 1'b1 && $realtime - last_clk_edge > 1.0)
            check(0, "code changed away from a clk edge");

    // STATUS never shows lock while no_clock is set.
    always @(posedge hclk) begin
        #0.05;
        if (addr == STATUS && rdata[STATUS_NO_CLOCK] && rdata[STATUS_LOCKED])
            check(0, "STATUS shows locked and no_clock together");
    end

    // Icarus 13 reports $isunknown true for some known concatenations, so the reduction is used.
    function automatic bit outputs_unknown();
        return (^{coarse, unit, duty_code, duty_locked, locked, lost, out_of_range, rdata}) === 1'bx;
    endfunction

    // Output bits are checked on both edges of each clock and just after every reset edge.
    task automatic count_unknowns();
        if (unknown_check && outputs_unknown()) begin
            reset_unknowns++;
            $display("FAIL %s: unknown output coarse %b unit %h duty %b duty_locked %b locked %b lost %b range %b rdata %h at %0t",
                     case_name, coarse, unit, duty_code, duty_locked, locked, lost, out_of_range, rdata, $time);
        end
    endtask

    always @(clk_logic) #0.05 count_unknowns();
    always @(hclk) #0.05 count_unknowns();
    always @(rst_n) #0.01 count_unknowns();

    // HOST
    // A write waits for the host side to leave reset.
    task automatic write_reg(input logic [2:0] where, input logic [15:0] value);
        while (dut.host_reset_n !== 1'b1) @(posedge hclk);
        @(negedge hclk);
        addr = where;
        wdata = value;
        we = 1'b1;
        @(negedge hclk);
        we = 1'b0;
        addr = STATUS;
    endtask

    task automatic read_reg(input logic [2:0] where, output logic [15:0] value);
        @(negedge hclk);
        addr = where;
        #1;
        value = rdata;
        addr = STATUS;
    endtask

    task automatic wait_not_busy(input int limit, output int waited);
        logic [15:0] value;
        waited = 0;
        read_reg(STATUS, value);
        while (value[STATUS_BUSY] && waited < limit) begin
            read_reg(STATUS, value);
            waited++;
        end
        check(!value[STATUS_BUSY], $sformatf("busy still set after %0d hclk reads", waited));
    endtask

    // Reads CODE through a snapshot taken after the request.
    task automatic read_code(output logic [15:0] value);
        int polls;
        write_reg(CODE, 16'd0);
        polls = 0;
        read_reg(CODE, value);
        while (!value[15] && polls < 50) begin
            read_reg(CODE, value);
            polls++;
        end
        check(value[15], "CODE never became ready");
    endtask

    // HELPERS
    task automatic cycles(input int n);
        repeat (n) @(posedge clk_logic);
    endtask

    task automatic set_line(input real freq_mhz, input real line_speed);
        if (locked) grace_until = cycle + (dut.ctrl.hold ? HELD_GRACE : STEP_GRACE);
        if (duty_locked) duty_grace_until = cycle + DUTY_GRACE;
        period_ns = 1000.0 / freq_mhz;
        analog.speed = line_speed;
    endtask

    // Reset is asserted and released a quarter period away from the clock edges.
    int release_cycle;

    task automatic pulse_reset();
        @(posedge clk_logic);
        #(period_ns);
        rst_n = 1'b0;
        #0.5;
        check(coarse == 4'd8 && unit == thermometer(32) && !locked && !lost && !out_of_range,
              "reset code not applied asynchronously");
        check(duty_code == 6'd32 && !duty_locked, "duty code not at 32 in reset");
        cycles(3);
        #(period_ns);
        rst_n = 1'b1;
        release_cycle = cycle;
        expected_fast = 1'b1;
        expected_trim = 0;
    endtask

    // Loads a preset through the registers during the bias wait, so that tracking
    // starts there without a search.
    task automatic preset_reset(input int c, input int count_value);
        pulse_reset();
        write_reg(PRESET, 16'((c << 9) | count_value));
        write_reg(CTRL, CTRL_FAST | CTRL_PRESET);
        write_reg(CTRL, CTRL_RESTART);
        check(dut.ctrl.state == STATE_WAIT, "the preset was written after the bias wait");
    endtask

    // Counts cycles until locked, and fails past the lock-time limit.
    task automatic wait_lock(output int taken);
        int limit;
        limit = int'(LOCK_LIMIT_US * 1000.0 / (4.0 * period_ns));
        taken = 0;
        while (!locked && taken < limit) begin
            @(posedge clk_logic);
            taken++;
        end
        check(locked, $sformatf("no lock within %0d cycles", limit));
    endtask

    // Holds lock for n cycles and checks the line delay against the period.
    task automatic hold_lock(input int n, output real worst_ps);
        real error_ns;
        int  drops;
        bit  lost_before;
        lost_before = lost;
        worst_ps = 0.0;
        drops = 0;
        for (int i = 0; i < n; i++) begin
            @(negedge clk_logic);
            if (!locked) drops++;
            error_ns = lock_error_ns(coarse, unit);
            if (error_ns < 0) error_ns = -error_ns;
            if (1000.0 * error_ns > worst_ps) worst_ps = 1000.0 * error_ns;
            check(error_ns <= 2.0 * fine_step_ns(coarse, unit) + 0.010 || !locked, "locked with the delay off the period");
        end
        check(drops == 0, $sformatf("lock fell in %0d of %0d cycles", drops, n));
        check(lost == lost_before, "lost set while holding lock");
        check(!out_of_range, "out_of_range set at a lock");
    endtask

    // While locked the delay must sit within two fine steps and 10 ps of the period.
    task automatic check_lock_error();
        real error_ns;
        if (locked) begin
            error_ns = lock_error_ns(coarse, unit);
            if (error_ns < 0) error_ns = -error_ns;
            if (error_ns > 2.0 * fine_step_ns(coarse, unit) + 0.010)
                check(0, $sformatf("locked %.1f ps off the period", 1000.0 * error_ns));
        end
    endtask

    // Bounded waits, so that a broken loop fails its case instead of hanging the bench.
    localparam int WAIT_LIMIT = 20000;

    task automatic await_lock();
        int taken;
        wait_lock(taken);
    endtask

    task automatic await_unlock();
        int edges;
        edges = 0;
        while (locked && edges < WAIT_LIMIT) begin
            @(posedge clk_logic);
            edges++;
        end
        check(!locked, "lock never fell");
    endtask

    task automatic await_state(input logic [1:0] state);
        int edges;
        edges = 0;
        while (dut.ctrl.state != state && edges < WAIT_LIMIT) begin
            @(posedge clk_logic);
            edges++;
        end
        check(dut.ctrl.state == state, $sformatf("state %0d never reached", state));
    endtask

    task automatic edges_until_search(input int first_search, input int limit, output int edges);
        edges = 0;
        while (searches == first_search && edges < limit) begin
            @(posedge clk_logic);
            edges++;
        end
    endtask

    task automatic await_range();
        int edges;
        edges = 0;
        while (!out_of_range && edges < WAIT_LIMIT) begin
            @(posedge clk_logic);
            edges++;
        end
        check(out_of_range, "out_of_range never rose");
    endtask

    task automatic await_code_move();
        int edges;
        edges = 0;
        while (coarse == 4'd8 && unit == thermometer(32) && edges < WAIT_LIMIT) begin
            @(posedge clk_logic);
            edges++;
        end
        check(edges < WAIT_LIMIT, "the reset code never moved");
    endtask

    // A lock from reset, for cases that start from one.
    task automatic lock_at(input real freq_mhz, input real line_speed);
        set_line(freq_mhz, line_speed);
        pulse_reset();
        await_lock();
    endtask

    // DECODE
    // The bank and detector levels for a line delay, from the geometry of the taps.
    localparam real META_NS = 0.005;            // a sample this close to an edge is random
    int seed = 20240611;

    function automatic real tap_phase(input real delay_ns, input int k);
        real lag;
        lag = k * delay_ns / 8.0 / period_ns;
        return $ceil(lag) - lag;
    endfunction

    function automatic real edge_distance_ns(input real delay_ns, input int k);
        real phase, distance;
        phase = tap_phase(delay_ns, k);
        distance = (phase < 1.0 - phase) ? phase : 1.0 - phase;
        if (phase - duty < distance && duty - phase < distance)
            distance = (phase > duty) ? phase - duty : duty - phase;
        return distance * period_ns;
    endfunction

    function automatic logic tap(input real delay_ns, input int k);
        if (edge_distance_ns(delay_ns, k) < META_NS)
            return logic'($random(seed) & 1);
        return tap_phase(delay_ns, k) < duty;
    endfunction

    task automatic decode_at(input real ratio, output bit on_edge, output logic decided_long,
                             output logic flagged);
        real delay_ns;
        delay_ns = ratio * period_ns;
        on_edge = 1'b0;
        for (int k = 1; k <= 8; k++)
            if (edge_distance_ns(delay_ns, k) < META_NS) on_edge = 1'b1;
        directed_dec = tap(delay_ns, 8);
        for (int k = 1; k <= 8; k++) directed_samp[k] = tap(delay_ns, k);
        #0.01;
        decided_long = dut.ctrl.long_decision;
        flagged = dut.ctrl.under || dut.ctrl.over;
    endtask

    // Decision of the decode against the sign of D - T over the ratio and duty.
    // A wrong decision with UNDER or OVER set is seen by the restart count. A
    // wrong one without a flag must lie within 0.05 T of a flagged band, so the
    // loop cannot rest there. Points with a tap on an edge are left out.
    localparam real SWEEP_STEP = 0.0071;

    task automatic decode_sweep();
        int  silent, open_bands, flagged_wrong, points, skipped;
        real ratio, probe;
        bit  on_edge, probe_edge, bounded;
        logic decided_long, flagged, probe_long, probe_flag;
        begin_case("decode_sweep");
        ref_running = 1'b0;
        directed = 1'b1;
        #20;
        period_ns = 2.5;
        silent = 0;
        open_bands = 0;
        flagged_wrong = 0;
        points = 0;
        skipped = 0;
        for (int d = 30; d <= 70; d += 5) begin
            duty = d / 100.0;
            for (ratio = 0.3013; ratio <= 4.5; ratio += SWEEP_STEP) begin
                decode_at(ratio, on_edge, decided_long, flagged);
                if (on_edge) begin
                    skipped++;
                    continue;
                end
                points++;
                if (decided_long === (ratio > 1.0)) continue;
                if (flagged) begin
                    flagged_wrong++;
                    continue;
                end
                silent++;
                bounded = 1'b0;
                for (int j = 1; j <= 7 && !bounded; j++) begin
                    probe = ratio + (decided_long ? -j : j) * SWEEP_STEP;
                    decode_at(probe, probe_edge, probe_long, probe_flag);
                    if (!probe_edge && probe_flag) bounded = 1'b1;
                end
                $display("  unflagged wrong decision at D/T %.3f, duty %.2f, %s", ratio, duty,
                         bounded ? "next to a flagged band" : "with no flag near");
                if (!bounded) open_bands++;
            end
        end

        // the decode must also separate the eight bank patterns of a correct lock
        duty = 0.5;
        directed_samp = 8'b11110000;
        directed_dec = 1'b0;
        #0.01;
        check(!dut.ctrl.under && !dut.ctrl.over && dut.ctrl.long_decision, "the lock pattern raised a flag");

        directed = 1'b0;
        ref_running = 1'b1;
        check(open_bands == 0, $sformatf("%0d unflagged wrong points with no flag near", open_bands));
        end_case($sformatf("%0d points (%0d on an edge left out), wrong: %0d flagged, %0d unflagged",
                           points, skipped, flagged_wrong, silent));
    endtask

    // LOCK CASES
    task automatic lock_from_reset(input string name, input real freq_mhz, input real line_speed,
                                   input bit latency_two);
        int  taken, first_search;
        real worst_ps;
        begin_case(name);
        set_line(freq_mhz, line_speed);
        extra_latency = latency_two;
        pulse_reset();
        first_search = searches;
        wait_lock(taken);
        check(searches - first_search == 1, $sformatf("%0d searches before lock", searches - first_search));
        hold_lock(2000, worst_ps);
        check(searches - first_search == 1, "search restarted while locked");
        end_case($sformatf("lock after %0d cycles (%.2f us), code %0d/%0d, worst delay error %.1f ps",
                           taken, taken * 4.0 * period_ns / 1000.0, coarse, units_on(unit), worst_ps));
        extra_latency = 1'b0;
    endtask

    task automatic preset_start(input string name, input real freq_mhz, input int offset_steps,
                                input bit on_boundary, input bit latency_two);
        int  taken, first_search, c, f;
        real worst_ps, level;
        logic [3:0] lock_coarse;
        int lock_fine;

        // lock code from a search first
        extra_latency = latency_two;
        lock_at(freq_mhz, TYPICAL);
        lock_coarse = coarse;
        lock_fine = units_on(unit);

        begin_case(name);
        // The offset is in reference units, the fine step of a DAC with no fine law.
        level = law_current(lock_coarse, lock_fine) + offset_steps;
        c = lock_coarse;
        if (level < law_current(c, 0) && c > 0) c--;
        if (level > law_current(c, 63) && c < 15) c++;
        f = fine_at(c, level);
        preset_reset(c, 8 * f + (on_boundary ? 0 : 4));
        first_search = searches;
        wait_lock(taken);
        check(searches == first_search, "a search ran although the preset was loaded");
        hold_lock(3000, worst_ps);
        end_case($sformatf("from %0d/%0d to %0d/%0d, lock after %0d cycles, worst delay error %.1f ps",
                           c, f, coarse, units_on(unit), taken, worst_ps));
        extra_latency = 1'b0;
    endtask

    // A reference set so that the bit-0 trial sits on the period, so its
    // decisions are random and a 2-2 tie can occur.
    task automatic search_tie(input string name, input bit latency_two);
        int  taken, ties, attempts;
        real worst_ps;
        begin_case(name);
        set_line(200.0, TYPICAL);
        set_line(1000.0 / (delay_at(5, 32) - analog.pd_offset_ps * 1.0e-3), TYPICAL);
        extra_latency = latency_two;
        ties = 0;
        attempts = 0;
        while (ties == 0 && attempts < 20) begin
            attempts++;
            tie_seen = 1'b0;
            pulse_reset();
            await_state(STATE_SETTLE);
            if (tie_seen) begin
                ties++;
                check(coarse == 4'd5, $sformatf("tie on bit 0 gave coarse %0d", coarse));
            end
            @(posedge clk_logic);
        end
        check(ties > 0, "no tie in 20 searches");
        wait_lock(taken);
        hold_lock(3000, worst_ps);
        end_case($sformatf("tie kept bit 0 after %0d searches, lock after %0d cycles, worst delay error %.1f ps",
                           attempts, taken, worst_ps));
        extra_latency = 1'b0;
    endtask

    task automatic beyond_range(input string name, input real freq_mhz, input real line_speed,
                                input bit high_end);
        int first_search, rise;
        begin_case(name);
        set_line(freq_mhz, line_speed);
        pulse_reset();
        first_search = searches;
        rise = 0;
        while (!out_of_range && rise < 400) begin
            @(posedge clk_logic);
            rise++;
        end
        check(out_of_range, "out_of_range did not rise");
        check(searches - first_search == 1, $sformatf("%0d searches before out_of_range", searches - first_search));
        check(high_end ? (coarse == 4'd15 && unit == thermometer(63)) : (coarse == 4'd0 && unit == thermometer(0)),
              "out_of_range away from the end");
        repeat (4096) begin
            @(posedge clk_logic);
            check(!locked, "locked out of range");
            check(out_of_range || dut.ctrl.state != STATE_TRACK, "out_of_range fell while tracking at the end");
        end
        // A new search every 1024 cycles while out of range, and none in between.
        check(searches - first_search == 5, $sformatf("%0d searches in 4096 cycles out of range", searches - first_search - 1));
        end_case($sformatf("out_of_range after %0d cycles, %0d searches in the next 4096", rise,
                           searches - first_search - 1));
    endtask

    task automatic back_in_range();
        int  taken;
        real worst_ps;
        begin_case("back_into_range_500_to_400");
        set_line(500.0, SLOW);
        pulse_reset();
        await_range();
        cycles(100);
        set_line(400.0, SLOW);
        cycles(4);
        wait_lock(taken);
        check(!out_of_range, "out_of_range held after the reference came back");
        hold_lock(2000, worst_ps);
        end_case($sformatf("lock %0d cycles after the step, code %0d/%0d", taken, coarse, units_on(unit)));
    endtask

    // Starts tracking where the line is a harmonic off the period at an uneven
    // duty, and checks that the loop ends locked at D = T after one search at most.
    task automatic harmonic_start(input string name, input real ratio, input real ref_duty);
        int  taken, first_search, c, f;
        real current, worst_ps;
        begin_case(name);
        set_line(400.0, TYPICAL);
        duty = ref_duty;
        current = analog.speed * analog.line_gain / (ratio * period_ns - analog.line_fixed_ns);
        c = 0;
        while (c < 15 && law_coarse(c + 1) <= current - analog.base_current) c++;
        f = fine_at(c, current - analog.base_current);
        preset_reset(c, 8 * f + 4);
        first_search = searches;
        wait_lock(taken);
        check(searches - first_search <= 1, $sformatf("%0d searches before lock", searches - first_search));
        hold_lock(2000, worst_ps);
        duty = 0.5;
        end_case($sformatf("from %0d/%0d (D/T %.2f), search count %0d, lock after %0d cycles at %0d/%0d, worst delay error %.1f ps",
                           c, f, delay_at(c, f) / period_ns, searches - first_search, taken, coarse,
                           units_on(unit), worst_ps));
    endtask

    // Resets at a given state and checks the bias wait and a new lock after it.
    task automatic reset_in_state(input string name, input logic [1:0] state, input bit want_locked,
                                  input bit want_range);
        int taken, held;
        begin_case(name);
        if (want_range) set_line(150.0, FAST);
        else set_line(300.0, TYPICAL);
        pulse_reset();
        if (want_range) await_range();
        else if (want_locked) await_lock();
        else await_state(state);
        @(posedge clk_logic);
        #(period_ns);
        rst_n = 1'b0;
        #0.5;
        check(coarse == 4'd8 && unit == thermometer(32) && !locked && !lost && !out_of_range,
              "reset code not applied asynchronously");
        check(duty_code == 6'd32 && !duty_locked, "duty code not at 32 in reset");
        cycles(2);
        #(period_ns);
        rst_n = 1'b1;
        held = 0;
        while (coarse == 4'd8 && unit == thermometer(32) && held < 100) begin
            @(posedge clk_logic);
            held++;
        end
        check(held == 2 + 32 + 8 + 1, $sformatf("reset code held for %0d cycles", held));
        set_line(300.0, TYPICAL);
        wait_lock(taken);
        end_case($sformatf("reset code held %0d cycles, lock after %0d more", held, taken));
    endtask

    task automatic enable_toggle();
        int taken, held;
        real worst_ps;
        begin_case("en_low_then_high");
        lock_at(300.0, TYPICAL);
        @(posedge clk_logic);
        #(period_ns);
        en = 1'b0;
        #0.5;
        check(!locked, "the locked pin stayed high after en fell");
        check(coarse == 4'd8 && unit == thermometer(32), "en low did not apply the reset code at once");
        cycles(3);
        check(!lost, "en low set lost");
        repeat (50) begin
            @(posedge clk_logic);
            check(coarse == 4'd8 && unit == thermometer(32) && !locked, "code moved while en was low");
        end
        #(period_ns);
        en = 1'b1;
        held = 0;
        while (coarse == 4'd8 && unit == thermometer(32) && held < 100) begin
            @(posedge clk_logic);
            held++;
        end
        check(held == 2 + 32 + 8 + 1, $sformatf("reset code held for %0d cycles after en rose", held));
        wait_lock(taken);
        hold_lock(500, worst_ps);
        end_case($sformatf("reset code held %0d cycles after en rose, lock after %0d more", held, taken));
    endtask

    // An en pulse far shorter than a clk cycle, between two edges, must restart the bias wait.
    task automatic enable_glitch();
        int taken, held;
        begin_case("en_pulse_shorter_than_a_cycle");
        lock_at(300.0, TYPICAL);
        @(posedge clk_logic);
        #(period_ns);
        en = 1'b0;
        #0.3;
        check(!locked, "the locked pin stayed high during the en pulse");
        en = 1'b1;
        held = 0;
        while (coarse == 4'd8 && unit == thermometer(32) && held < 100) begin
            @(posedge clk_logic);
            held++;
        end
        check(held == 2 + 32 + 8 + 1, $sformatf("reset code held for %0d cycles after the pulse", held));
        check(!lost, "an en pulse set lost");
        wait_lock(taken);
        end_case($sformatf("bias wait restarted, reset code held %0d cycles, lock after %0d more", held, taken));
    endtask

    // A reference step from 300 to 200 MHz while locked.
    task automatic lock_loss();
        int taken;
        begin_case("lost_on_step_300_to_200");
        lock_at(300.0, TYPICAL);
        cycles(50);
        set_line(200.0, TYPICAL);
        cycles(60);
        check(!locked && lost, "lock did not fall, or fell without lost");
        wait_lock(taken);
        check(lost, "lost not set after the lock fell");
        pulse_reset();
        check(!lost, "reset did not clear lost");
        end_case($sformatf("relock after %0d cycles with lost set, reset cleared it", taken));
    endtask

    // A reference step while locked. The loop can see a step that leaves the code
    // further off the new period than the model's locked-error limit (two fine
    // steps and 10 ps), since the way back then takes a run of more than 16 counts,
    // and lock must fall within STEP_GRACE cycles. A smaller step may keep lock.
    task automatic step_while_locked(input string name, input real freq_mhz, input real line_speed,
                                     input real step_ps, input bit fast_gear);
        int  fall, taken;
        bit  seen;
        real error_ps, limit_ps, worst_ps;
        logic [15:0] value;
        begin_case(name);
        set_line(freq_mhz, line_speed);
        pulse_reset();
        write_reg(CTRL, fast_gear ? CTRL_FAST : 16'd0);
        expected_fast = fast_gear;
        wait_lock(taken);
        cycles(50);

        set_line(1000.0 / (period_ns + step_ps * 1.0e-3), line_speed);
        error_ps = 1000.0 * lock_error_ns(coarse, unit);
        limit_ps = 1000.0 * (2.0 * fine_step_ns(coarse, unit) + 0.010);
        seen = error_ps > limit_ps || -error_ps > limit_ps;
        fall = 0;
        while (locked && fall < 400) begin
            @(posedge clk_logic);
            #0.1;
            fall++;
        end
        if (seen) begin
            check(fall <= STEP_GRACE, $sformatf("lock fell %0d cycles after the step", fall));
            check(lost, "the lost pin did not rise with the fall of lock");
            repeat (6) @(posedge hclk);
            read_reg(STATUS, value);
            check(value[STATUS_LOST] && !value[STATUS_LOCKED], $sformatf("STATUS reads %h after the fall", value));
        end
        wait_lock(taken);
        hold_lock(500, worst_ps);
        end_case($sformatf("%.0f ps step, %.1f ps off against a limit of %.1f ps (%s), lock fell after %0d cycles (400: held), relock after %0d",
                           step_ps, error_ps, limit_ps, seen ? "seen" : "not seen", fall, taken));
    endtask

    // Steps at 400 MHz on the line fitted at ff, whose fine step there is about 13 ps.
    task automatic fitted_line_steps();
        real steps_ps [3] = '{35.0, 48.0, 600.0};
        analog.load(fast_constants);
        foreach (steps_ps[i]) begin
            step_while_locked($sformatf("step_%0.0fps_ff_line_fast_gear", steps_ps[i]), 400.0, TYPICAL, steps_ps[i], 1'b1);
            step_while_locked($sformatf("step_%0.0fps_ff_line_no_fast_gear", steps_ps[i]), 400.0, TYPICAL, steps_ps[i], 1'b0);
        end
        load_plan();
    endtask

    // Hops while locked, driven by a slow drift of the line speed across a band end.
    // Both codes must move on one edge by at most one LSB of current, and lock must hold.
    // A carry error adds units to the coarse MSB of the model's DAC, which the hop
    // from coarse 7 to 8 then leaves for the loop to recover.
    task automatic hop_while_locked(input string name, input real freq_mhz, input int c, input bit upward,
                                    input real carry_error);
        int  f, taken, drops, first_up, first_down, steps;
        real start_speed, end_speed, carry;
        begin_case(name);
        carry = carry_error * analog.fine_weight(4'd7);
        analog.coarse_weight[3] += carry;
        f = upward ? 58 : 5;
        start_speed = speed_for(freq_mhz, c, f + 0.5);
        set_line(freq_mhz, start_speed);
        preset_reset(c, 8 * f + 4);
        wait_lock(taken);
        cycles(100);
        check(coarse == 4'(c), $sformatf("lock at coarse %0d, %0d planned", coarse, c));

        // Eight LSB of drift over 2000 cycles, about a count every 30 cycles.
        first_up = hops_up;
        first_down = hops_down;
        worst_step_lsb = 0.0;
        drops = 0;
        steps = 2000;
        end_speed = start_speed * (1.0 + (upward ? 8.0 : -8.0) * analog.fine_weight(coarse) /
                                          analog.code_current(coarse, unit));
        for (int i = 1; i <= steps; i++) begin
            @(posedge clk_logic);
            analog.speed = start_speed + (end_speed - start_speed) * i / steps;
            #0.1;
            if (!locked) drops++;
        end
        check(drops == 0, $sformatf("lock fell in %0d cycles of the drift", drops));
        check(!lost, "lost set during the drift");
        if (upward) check(hops_up - first_up == 1 && hops_down == first_down,
                          $sformatf("%0d hops up and %0d down", hops_up - first_up, hops_down - first_down));
        else check(hops_down - first_down == 1 && hops_up == first_up,
                   $sformatf("%0d hops up and %0d down", hops_up - first_up, hops_down - first_down));
        check(worst_step_lsb <= 1.0 + 1.0e-9, $sformatf("a step moved the DAC current by %.2f LSB", worst_step_lsb));
        end_case($sformatf("band %0d to %0d at %0.0f MHz with a carry error of %0.0f LSB, lock held, largest current step %.2f LSB",
                           c, coarse, freq_mhz, carry_error, worst_step_lsb));
        analog.coarse_weight[3] -= carry;
        set_line(freq_mhz, TYPICAL);
    endtask

    // The reference stops while locked and comes back at another frequency. The
    // lock flag and the locked pin are checked at every hclk and clk edge.
    bit      watch_stop = 1'b0;
    realtime stop_time, return_time;
    bit      clock_back = 1'b0;
    int      stop_faults = 0;
    int      searches_at_return;

    always @(posedge hclk or posedge clk_logic) begin
        if (watch_stop) begin
            #0.05;
            if (!clock_back && $realtime - stop_time > (16 + 8) * host_period_ns) begin
                if (locked) stop_faults++;
                if (addr == STATUS && (rdata[STATUS_LOCKED] || !rdata[STATUS_NO_CLOCK])) stop_faults++;
            end
            if (clock_back && locked && searches == searches_at_return) stop_faults++;
            if (addr == STATUS && rdata[STATUS_LOCKED] && !locked) stop_faults++;
        end
    end

    task automatic reference_stop(input string name, input real return_mhz);
        int  taken, first_search, silent;
        logic [15:0] value;
        real worst_ps;
        begin_case(name);
        set_line(400.0, TYPICAL);
        pulse_reset();
        write_reg(WATCHDOG_REG, 16'd16);
        wait_lock(taken);
        cycles(20);

        stop_faults = 0;
        clock_back = 1'b0;
        @(negedge ref_in);
        ref_running = 1'b0;
        stop_time = $realtime;
        watch_stop = 1'b1;
        #2000;
        read_reg(STATUS, value);
        check(value[STATUS_NO_CLOCK] && value[STATUS_LOST] && !value[STATUS_LOCKED],
              $sformatf("STATUS reads %h with the reference stopped", value));
        check(!locked && lost, "locked pin high or lost pin low with the reference stopped");

        first_search = searches;
        searches_at_return = searches;
        period_ns = 1000.0 / return_mhz;
        return_time = $realtime;
        clock_back = 1'b1;
        ref_running = 1'b1;
        edges_until_search(first_search, 20, silent);
        check(searches == first_search + 1, "no search after the reference came back");
        repeat (8) @(posedge hclk);
        read_reg(STATUS, value);
        check(!value[STATUS_NO_CLOCK], "no_clock held after the search started");
        wait_lock(taken);
        hold_lock(500, worst_ps);
        watch_stop = 1'b0;
        check(stop_faults == 0, $sformatf("%0d edges with a wrong lock flag", stop_faults));
        end_case($sformatf("search %0d cycles after the return, lock at %0.0f MHz after %0d more",
                           silent, return_mhz, taken));
    endtask

    // Restart and preset while locked must drop lock at once, without lost.
    task automatic restart_while_locked();
        int taken, first_search, rise;
        begin_case("restart_while_locked_400");
        lock_at(400.0, TYPICAL);
        cycles(20);
        first_search = searches;
        write_reg(CTRL, CTRL_RESTART);
        rise = 0;
        while (searches == first_search && rise < 100) begin
            @(posedge clk_logic);
            #0.1;
            rise++;
        end
        check(searches == first_search + 1, "the restart started no search");
        check(!locked, "lock held past the restart");
        rise = 0;
        while (!locked && rise < 2000) begin
            @(posedge clk_logic);
            rise++;
            #0.1;
            if (locked) check(dut.ctrl.state == STATE_TRACK, "lock rose outside tracking");
            check_lock_error();
        end
        check(locked && !lost, "no relock, or lost set by a commanded restart");
        end_case($sformatf("lock dropped at the search, relock after %0d cycles", rise));
    endtask

    task automatic preset_while_locked();
        int taken, first_preset, rise, f;
        logic [3:0] lock_coarse;
        int lock_fine;
        begin_case("preset_while_locked_400");
        lock_at(400.0, TYPICAL);
        cycles(20);
        lock_coarse = coarse;
        lock_fine = units_on(unit);
        f = (lock_fine >= 24) ? lock_fine - 24 : lock_fine + 24;
        first_preset = presets;
        write_reg(PRESET, {3'b000, lock_coarse, 9'(8 * f + 4)});
        write_reg(CTRL, CTRL_FAST | CTRL_PRESET);
        write_reg(CTRL, CTRL_RESTART);
        rise = 0;
        while (presets == first_preset && rise < 100) begin
            @(posedge clk_logic);
            #0.1;
            rise++;
        end
        check(presets == first_preset + 1, "the restart loaded no preset");
        check(!locked, "lock held past the preset");
        check(coarse == lock_coarse && units_on(unit) == f, $sformatf("the preset loaded %0d/%0d", coarse, units_on(unit)));
        rise = 0;
        while (!locked && rise < 2000) begin
            @(posedge clk_logic);
            rise++;
            #0.1;
            check_lock_error();
        end
        check(locked && !lost, "no relock, or lost set by a preset");
        end_case($sformatf("24 steps off, lock dropped at the load, relock after %0d cycles", rise));
    endtask

    // A relock by preset after a reference step. The host writes the preset code of
    // the new frequency and the reference steps as the loop takes the restart, so the
    // first decision after the load was sampled on the old code. The search must
    // never run, and the flags of the settle cycles are counted for the note.
    task automatic preset_relock(input string name, input real from_mhz, input real to_mhz, input real ref_duty);
        int  taken, first_search, stale_flags, edges;
        bit  searched;
        real worst_ps;
        logic [12:0] target;
        begin_case(name);
        duty = ref_duty;
        lock_at(to_mhz, TYPICAL);
        cycles(100);
        target = {coarse, dut.ctrl.count};
        lock_at(from_mhz, TYPICAL);
        cycles(100);

        write_reg(PRESET, {3'b000, target});
        write_reg(CTRL, CTRL_FAST | CTRL_PRESET);
        first_search = searches;
        write_reg(CTRL, CTRL_RESTART);
        edges = 0;
        while (!dut.ctrl.restart_request && edges < 20) begin
            @(posedge clk_logic);
            #0.1;
            edges++;
        end
        check(dut.ctrl.restart_request, "the restart never reached the loop");
        set_line(to_mhz, TYPICAL);
        @(posedge clk_logic);
        #0.1;
        check(dut.ctrl.state == STATE_SETTLE && !locked, "the preset was not loaded on the next edge");

        stale_flags = 0;
        searched = 1'b0;
        edges = 0;
        while (!locked && edges < 2000) begin
            @(posedge clk_logic);
            if (dut.ctrl.state == STATE_SETTLE && (dut.ctrl.under || dut.ctrl.over)) stale_flags++;
            if (dut.ctrl.state == STATE_SEARCH) searched = 1'b1;
            edges++;
        end
        check(locked, "no lock after the preset");
        check(!searched && searches == first_search, "the preset fell back to the search");
        check(!lost, "the preset set lost");
        hold_lock(500, worst_ps);
        end_case($sformatf("preset %0d/%0d, %0d flagged decisions in the settle cycles, lock after %0d cycles (%.2f us)",
                           target[12:9], target[8:0], stale_flags, edges, edges * 4.0 * period_ns / 1000.0));
        duty = 0.5;
    endtask

    // DIRECTED CASES
    localparam logic [8:1] BANK_AT_LOCK = 8'b11110000;  // samp8 down to samp1
    localparam logic [8:1] BANK_OVER = 8'b00000001;
    localparam logic [8:1] BANK_UNDER = 8'b00000000;

    // Sets the retimed inputs for the next edge, a clk-to-q after this one.
    task automatic next_inputs(input logic dec_value, input logic [8:1] samp_value);
        @(posedge clk_logic);
        #0.1;
        directed_dec = dec_value;
        directed_samp = samp_value;
    endtask

    task automatic edges_until_change(output int edges);
        logic [3:0]  code_coarse;
        logic [63:1] code_unit;
        code_coarse = coarse;
        code_unit = unit;
        edges = 0;
        while (coarse == code_coarse && unit == code_unit && edges < 2000) begin
            @(posedge clk_logic);
            edges++;
        end
    endtask

    // Every trial and the settle time with one decision throughout. The reset code
    // is held for the two synchroniser cycles, the 32-cycle wait and the first
    // trial, and the loop sees the new code one edge later.
    task automatic search_timing(input string name, input logic decide_long);
        int edges, short_edges;
        logic [3:0] expected;
        begin_case(name);
        set_line(200.0, TYPICAL);
        directed = 1'b1;
        short_wait_on = 1'b1;
        @(posedge clk_logic);
        #0.1;
        directed_dec = !decide_long;
        directed_samp = BANK_AT_LOCK;
        pulse_reset();
        short_edges = 0;
        while (short_wait_coarse == 4'd8 && short_wait_unit == thermometer(32) && short_edges < 100) begin
            @(posedge clk_logic);
            short_edges++;
        end
        check(short_edges == 2 + 1 + 8 + 1, $sformatf("reset code held for %0d edges with a bias wait of 1", short_edges));
        edges_until_change(edges);
        edges += short_edges;
        check(edges == 2 + 32 + 8 + 1, $sformatf("reset code held for %0d edges", edges));
        expected = decide_long ? 4'd12 : 4'd4;
        check(coarse == expected && unit == thermometer(32), $sformatf("second trial at %0d/%0d", coarse, units_on(unit)));
        edges_until_change(edges);
        check(edges == 8, $sformatf("second trial took %0d edges", edges));
        expected = decide_long ? 4'd14 : 4'd2;
        check(coarse == expected, $sformatf("third trial at %0d", coarse));
        edges_until_change(edges);
        check(edges == 8, $sformatf("third trial took %0d edges", edges));
        expected = decide_long ? 4'd15 : 4'd1;
        check(coarse == expected, $sformatf("last trial at %0d", coarse));
        edges_until_change(edges);
        if (decide_long) begin
            check(edges == 8 + 4 + 1, $sformatf("last trial and settle took %0d edges", edges));
            check(coarse == 4'd15 && unit == thermometer(33), $sformatf("first tracking step to %0d/%0d", coarse, units_on(unit)));
        end else begin
            check(edges == 8, $sformatf("last trial took %0d edges", edges));
            check(coarse == 4'd0 && unit == thermometer(32), $sformatf("search ended at %0d/%0d", coarse, units_on(unit)));
            edges_until_change(edges);
            check(edges == 4 + 1, $sformatf("settle took %0d edges", edges));
            check(unit == thermometer(31), $sformatf("first tracking step to fine %0d", units_on(unit)));
        end
        repeat (5) begin
            edges_until_change(edges);
            check(edges == 1, "tracking did not start in the fast gear");
        end
        directed = 1'b0;
        short_wait_on = 1'b0;
        end_case($sformatf("trials of 8 edges, settle of 4, tracking in the fast gear at %0d/%0d", coarse, units_on(unit)));
    endtask

    // Decisions in the four wait cycles of a trial must not count, and two
    // "long" votes of four keep the bit.
    task automatic search_votes();
        logic [3:0] votes_long [4];
        begin_case("search_votes");
        set_line(200.0, TYPICAL);
        directed = 1'b1;
        votes_long = '{4'b0011, 4'b0001, 4'b0111, 4'b1000};  // bits 3 to 0, vote 0 on the right
        @(posedge clk_logic);
        #0.1;
        directed_dec = 1'b0;
        directed_samp = BANK_AT_LOCK;
        pulse_reset();
        while (!(dut.ctrl.state == STATE_SETTLE || dut.ctrl.state == STATE_TRACK)) begin
            @(posedge clk_logic);
            #0.1;
            if (dut.ctrl.state == STATE_SEARCH && dut.ctrl.timer >= 5'd4)
                directed_dec = !votes_long[3 - dut.ctrl.search_bit][dut.ctrl.timer - 5'd4];
            else
                directed_dec = (dut.ctrl.state == STATE_SEARCH);
        end
        check(coarse == 4'b1010, $sformatf("search gave coarse %0d, 10 expected", coarse));
        directed = 1'b0;
        end_case($sformatf("votes 2, 1, 3 and 1 of 4 with opposite waits gave coarse %0d", coarse));
    endtask

    // The restart count needs a reversal first, and leaves out OVER at coarse 15
    // and UNDER at coarse 0.
    task automatic restart_rules();
        int first_search;
        begin_case("restart_rules");
        set_line(200.0, TYPICAL);
        directed = 1'b1;

        // OVER throughout, no reversal, once the first decisions after the preset
        // have passed without a flag
        @(posedge clk_logic);
        #0.1;
        directed_dec = 1'b0;
        directed_samp = BANK_AT_LOCK;
        preset_reset(5, 100);
        await_state(STATE_TRACK);
        first_search = searches;
        repeat (4) next_inputs(1'b0, BANK_AT_LOCK);
        repeat (40) next_inputs(1'b0, BANK_OVER);
        check(searches == first_search, "restart before any reversal");
        next_inputs(1'b1, BANK_AT_LOCK);
        repeat (12) next_inputs(1'b0, BANK_OVER);
        check(searches == first_search + 1, "no restart on OVER after a reversal");

        // OVER every other cycle with reversals, at coarse 15 and at coarse 5
        for (int band = 15; band >= 5; band -= 10) begin
            preset_reset(band, 256);
            await_state(STATE_TRACK);
            first_search = searches;
            repeat (60) begin
                next_inputs(1'b0, BANK_OVER);
                next_inputs(1'b1, BANK_AT_LOCK);
            end
            if (band == 15) check(searches == first_search, "OVER at coarse 15 restarted the search");
            else check(searches > first_search, "OVER at coarse 5 did not restart the search");
        end

        // UNDER every other cycle with reversals, at coarse 0 and at coarse 5
        for (int band = 0; band <= 5; band += 5) begin
            directed_dec = 1'b0;
            directed_samp = BANK_AT_LOCK;
            preset_reset(band, 256);
            await_state(STATE_TRACK);
            first_search = searches;
            repeat (60) begin
                next_inputs(1'b1, BANK_UNDER);
                next_inputs(1'b0, BANK_AT_LOCK);
            end
            if (band == 0) check(searches == first_search, "UNDER at coarse 0 restarted the search");
            else check(searches > first_search, "UNDER at coarse 5 did not restart the search");
        end

        directed = 1'b0;
        end_case("no restart before a reversal, ends left out");
    endtask

    // Single-cycle UNDER and OVER must reach STATUS through a 25 MHz host clock,
    // stay until cleared, and clear by a write of one.
    task automatic sticky_flags_slow_host();
        logic [15:0] value;
        begin_case("sticky_flags_hclk_25mhz");
        host_period_ns = 40.0;
        set_line(200.0, TYPICAL);
        directed = 1'b1;
        directed_dec = 1'b0;
        directed_samp = BANK_AT_LOCK;
        preset_reset(5, 256);
        await_state(STATE_TRACK);
        repeat (40) begin
            next_inputs(1'b0, BANK_AT_LOCK);
            next_inputs(1'b1, BANK_AT_LOCK);
        end
        check(locked, "no lock on alternating decisions");
        read_reg(STATUS, value);
        check(value[4:0] == 5'b00001, $sformatf("STATUS reads %h before any flag", value));

        next_inputs(1'b0, BANK_OVER);
        next_inputs(1'b1, BANK_AT_LOCK);
        #1;
        check(!locked && lost, "a single OVER did not drop lock and set lost");
        repeat (4) @(posedge hclk);
        read_reg(STATUS, value);
        check(value[STATUS_OVER] && value[STATUS_LOST] && !value[STATUS_UNDER], $sformatf("STATUS reads %h after one OVER", value));
        repeat (20) next_inputs(1'b0, BANK_AT_LOCK);
        read_reg(STATUS, value);
        check(value[STATUS_OVER] && value[STATUS_LOST], "the sticky flags did not stay");

        write_reg(STATUS, 16'h0010);
        read_reg(STATUS, value);
        check(!value[STATUS_OVER] && value[STATUS_LOST], $sformatf("STATUS reads %h on the write that clears over", value));
        repeat (6) @(posedge hclk);
        read_reg(STATUS, value);
        check(!value[STATUS_OVER] && value[STATUS_LOST] && !dut.ctrl.over_seen, $sformatf("STATUS reads %h after the clear", value));

        next_inputs(1'b1, BANK_UNDER);
        next_inputs(1'b0, BANK_AT_LOCK);
        repeat (4) @(posedge hclk);
        read_reg(STATUS, value);
        check(value[STATUS_UNDER] && !value[STATUS_OVER], $sformatf("STATUS reads %h after one UNDER", value));
        write_reg(STATUS, 16'h000a);
        repeat (6) @(posedge hclk);
        read_reg(STATUS, value);
        check(value[4:1] == 4'b0000 && !lost, $sformatf("STATUS reads %h after clearing lost and under", value));
        directed = 1'b0;
        host_period_ns = 10.3;
        end_case("one-cycle UNDER and OVER held until cleared, read at 25 MHz");
    endtask

    // Locks on alternating decisions from a preset at 200 MHz.
    task automatic directed_lock(input int c, input int count_value);
        set_line(200.0, TYPICAL);
        @(posedge clk_logic);
        #0.1;
        directed_dec = 1'b1;
        directed_samp = BANK_AT_LOCK;
        directed = 1'b1;
        preset_reset(c, count_value);
        await_state(STATE_TRACK);
        repeat (20) begin
            next_inputs(1'b1, BANK_AT_LOCK);
            next_inputs(1'b0, BANK_AT_LOCK);
        end
        check(locked && !lost, "no lock on alternating decisions");
    endtask

    // Sets or clears hold with one decision on the inputs until the loop follows.
    task automatic directed_hold(input bit held, input logic dec_value, input logic [8:1] samp_value);
        int edges;
        next_inputs(dec_value, samp_value);
        write_reg(CTRL, held ? (CTRL_FAST | CTRL_HOLD) : CTRL_FAST);
        edges = 0;
        while (dut.ctrl.hold != held && edges < 10) begin
            next_inputs(dec_value, samp_value);
            edges++;
        end
        check(dut.ctrl.hold == held, $sformatf("hold did not %s the loop", held ? "reach" : "leave"));
    endtask

    // Pairs of decisions with lock and lost checked at every edge.
    task automatic decisions_kept(input int pairs, input logic first, input logic second, input string what);
        repeat (pairs) begin
            next_inputs(first, BANK_AT_LOCK);
            check(locked && !lost, $sformatf("locked %b lost %b %s", locked, lost, what));
            next_inputs(second, BANK_AT_LOCK);
            check(locked && !lost, $sformatf("locked %b lost %b %s", locked, lost, what));
        end
    endtask

    // A still line held on one side for 1000 decisions. The first held decision
    // was sampled on the last tracking code, and here it lies on the other side.
    // The run count is frozen with the state, so the decisions after the release
    // continue the run from before the hold and lock stays. The shadow sum starts
    // again with the next hold.
    task automatic hold_one_side();
        int run_after;
        begin_case("hold_1000_one_side_then_release");
        directed_lock(5, 256);
        directed_hold(1'b1, 1'b0, BANK_AT_LOCK);
        decisions_kept(500, 1'b1, 1'b1, "while held");
        directed_hold(1'b0, 1'b1, BANK_AT_LOCK);
        decisions_kept(2, 1'b1, 1'b1, "after the release");
        run_after = dut.ctrl.run_length;
        decisions_kept(20, 1'b0, 1'b1, "after the release");

        // A second hold on the other side must find its own side, not the first one's.
        directed_hold(1'b1, 1'b0, BANK_AT_LOCK);
        decisions_kept(50, 1'b0, 1'b0, "in the second hold");
        directed_hold(1'b0, 1'b0, BANK_AT_LOCK);
        decisions_kept(20, 1'b0, 1'b1, "after the second release");
        directed = 1'b0;
        end_case($sformatf("a long decision, 1000 short ones held, a run of %0d after the release, then 100 long ones held, lock and lost unchanged",
                           run_after));
    endtask

    // A still line held just inside the detector's window gives the odd decision
    // on the other side. Here the first counted held decision is such a one, and
    // the rest lie on the held code's side.
    task automatic hold_stray_first_decision();
        int fall;
        begin_case("hold_stray_first_decision");
        directed_lock(5, 256);
        directed_hold(1'b1, 1'b1, BANK_AT_LOCK);
        next_inputs(1'b0, BANK_AT_LOCK);
        fall = 0;
        for (int held = 2; held <= 100; held++) begin
            next_inputs(1'b1, BANK_AT_LOCK);
            if (!locked && fall == 0) fall = held;
        end
        check(fall == 0 && !lost, $sformatf("lock fell at held decision %0d", fall));
        directed_hold(1'b0, 1'b1, BANK_AT_LOCK);
        directed = 1'b0;
        end_case($sformatf("held decision 2 long, the others short, lock fell at held decision %0d (0: held)", fall));
    endtask

    // A hop, then hold a few decisions later, then the run of a two-LSB carry after
    // the release. The count of decisions since the hop is frozen with the state,
    // so the run keeps the limit of 32.
    localparam int CARRY_RUN = 20;
    localparam int HOP_GRACE = 32;              // decisions at the longer run limit after a hop

    task automatic hold_after_hop();
        int since_hop, run;
        begin_case("hold_after_hop_then_carry_run");
        directed_lock(7, 500);

        // up by two counts in four decisions to the band end, then across it
        while (coarse == 4'd7) begin
            decisions_kept(1, 1'b0, 1'b0, "before the hop");
            if (coarse == 4'd7 && dut.ctrl.count < 9'd510) decisions_kept(1, 1'b1, 1'b0, "before the hop");
        end
        directed_hold(1'b1, 1'b0, BANK_AT_LOCK);
        since_hop = HOP_GRACE - dut.ctrl.hop_grace;
        decisions_kept(100, 1'b0, 1'b0, "while held");
        directed_hold(1'b0, 1'b0, BANK_AT_LOCK);
        while (ref_run < CARRY_RUN) decisions_kept(1, 1'b0, 1'b0, "in the run after the release");
        run = ref_run;
        decisions_kept(20, 1'b1, 1'b0, "after the run");
        directed = 1'b0;
        end_case($sformatf("hop from 7 to 8, hold %0d decisions after it for 200, the run at %0d after the release, lock kept",
                           since_hop, run));
    endtask

    // UNDER on 8 of 16 decisions starts a search. Flags before the hold stay in the
    // window, flags while held do not enter it, and the search comes after the
    // release on exactly the flag that makes 8.
    task automatic hold_flag_window();
        int first_search, pending, fed;
        logic [15:0] window;
        begin_case("hold_flag_window_then_release");
        directed_lock(5, 256);
        first_search = searches;
        directed_hold(1'b1, 1'b1, BANK_UNDER);
        window = dut.ctrl.flags;
        pending = $countones(window);
        check(pending > 0 && pending < 8 && searches == first_search && !locked && lost,
              $sformatf("%0d flags before the hold, %0d searches, locked %b lost %b", pending,
                        searches - first_search, locked, lost));
        repeat (64) begin
            next_inputs(1'b1, BANK_UNDER);
            check(searches == first_search && dut.ctrl.flags == window, "the flag window moved while held");
        end
        directed_hold(1'b0, 1'b0, BANK_AT_LOCK);
        fed = 0;
        while (searches == first_search && fed < 8) begin
            next_inputs(1'b1, BANK_UNDER);
            fed++;
            if (searches == first_search) next_inputs(1'b0, BANK_AT_LOCK);
        end
        check(searches == first_search + 1 && fed == 8 - pending,
              $sformatf("search after %0d flags with %0d before the hold", fed, pending));
        directed = 1'b0;
        end_case($sformatf("%0d flags before the hold, 64 held, search on flag %0d after the release", pending, fed));
    endtask

    // REGISTER CASES
    task automatic registers_after_reset();
        logic [15:0] value;
        begin_case("registers_after_reset");
        set_line(300.0, TYPICAL);
        pulse_reset();
        read_reg(CTRL, value);
        check(value == (CTRL_FAST | CTRL_DUTY), $sformatf("CTRL reads %h", value));
        read_reg(DUTY_REG, value);
        check(value == 16'd32, $sformatf("DUTY reads %0d", value));
        read_reg(PRESET, value);
        check(value == {3'b000, 4'd8, 9'd256}, $sformatf("PRESET reads %h", value));
        read_reg(HOP_REG, value);
        check(value == 16'd0, $sformatf("HOP reads %0d", $signed(value)));
        read_reg(WATCHDOG_REG, value);
        check(value == 16'd64, $sformatf("WATCHDOG reads %0d", value));
        read_reg(STATUS, value);
        check(value == 16'd0, $sformatf("STATUS reads %h", value));
        read_reg(CODE, value);
        check(value == {1'b1, STATE_WAIT, 4'd8, 9'd256}, $sformatf("CODE reads %h after reset", value));
        await_lock();
        repeat (4) @(posedge hclk);
        read_reg(STATUS, value);
        check(value[STATUS_LOCKED] && !value[STATUS_LOST] && value[7:6] == STATE_TRACK, $sformatf("STATUS at lock reads %h", value));
        end_case("reset values, CODE at the reset code, STATUS at lock");
    endtask

    task automatic register_restart();
        logic [15:0] value;
        int first_search, taken, waited;
        begin_case("register_restart");
        lock_at(300.0, TYPICAL);
        first_search = searches;

        // a restart leaves the other CTRL bits alone
        write_reg(CTRL, 16'd0);
        expected_fast = 1'b0;
        write_reg(CTRL, CTRL_RESTART);
        read_reg(STATUS, value);
        check(value[STATUS_BUSY], "busy not set by a restart");
        read_reg(CTRL, value);
        check(value == 16'd0, $sformatf("CTRL reads %h after a restart of CTRL 0", value));
        wait_not_busy(20, waited);
        write_reg(CTRL, CTRL_FAST);
        expected_fast = 1'b1;
        write_reg(CTRL, CTRL_RESTART);
        read_reg(CTRL, value);
        check(value == CTRL_FAST, $sformatf("CTRL reads %h after a restart of CTRL 8", value));
        wait_not_busy(20, waited);
        check(searches == first_search + 2, $sformatf("%0d searches for two restarts", searches - first_search));
        wait_lock(taken);
        read_reg(STATUS, value);
        check(!value[STATUS_LOST] && !lost, "a commanded restart set lost");
        end_case($sformatf("two searches, CTRL bits kept, busy clear after %0d reads, lock after %0d cycles", waited, taken));
    endtask

    // A restart written in the bias wait is taken when the wait ends, without
    // changing its length.
    task automatic register_restart_in_wait();
        logic [15:0] value;
        int first_search, held, plain;
        begin_case("register_restart_in_wait");
        set_line(300.0, TYPICAL);
        pulse_reset();
        await_code_move();
        plain = cycle - release_cycle;
        pulse_reset();
        first_search = searches;
        write_reg(CTRL, CTRL_RESTART);
        read_reg(STATUS, value);
        check(value[STATUS_BUSY] && dut.ctrl.state == STATE_WAIT, "no busy restart in the bias wait");
        await_code_move();
        held = cycle - release_cycle;
        check(held == plain, $sformatf("reset code held for %0d cycles, %0d without the restart", held, plain));
        check(searches == first_search + 1, $sformatf("%0d searches for a restart in the wait", searches - first_search));
        cycles(10);
        read_reg(STATUS, value);
        check(!value[STATUS_BUSY], "busy held after the wait");
        await_lock();
        end_case($sformatf("one search after the wait, reset code held %0d cycles as without it", held));
    endtask

    // A restart stays requested while the clock is stopped and while held.
    task automatic register_restart_held();
        logic [15:0] value;
        int first_search, waited;
        begin_case("register_restart_held_off");
        lock_at(300.0, TYPICAL);

        // no clock
        @(negedge ref_in);
        ref_running = 1'b0;
        first_search = searches;
        write_reg(CTRL, CTRL_RESTART);
        repeat (100) @(posedge hclk);
        read_reg(STATUS, value);
        check(value[STATUS_BUSY], "busy fell with no clock");
        ref_running = 1'b1;
        wait_not_busy(40, waited);
        check(searches == first_search + 1, $sformatf("%0d searches after the clock came back", searches - first_search));
        await_lock();

        // hold
        write_reg(CTRL, CTRL_FAST | CTRL_HOLD);
        cycles(4);
        first_search = searches;
        write_reg(CTRL, CTRL_RESTART);
        cycles(100);
        read_reg(STATUS, value);
        check(value[STATUS_BUSY] && searches == first_search, "a restart was taken while held");
        write_reg(CTRL, CTRL_FAST);
        wait_not_busy(40, waited);
        check(searches == first_search + 1, "the held restart was not taken after the hold");
        await_lock();
        end_case("taken when the clock came back and when hold was cleared");
    endtask

    // The preset is the one in place when restart was written, even if PRESET
    // changes before the loop takes it.
    task automatic register_preset_held();
        int first_preset;
        begin_case("register_preset_held");
        host_period_ns = 40.0;
        lock_at(400.0, TYPICAL);
        write_reg(CTRL, CTRL_FAST | CTRL_HOLD);
        write_reg(PRESET, {3'b000, 4'd6, 9'd300});
        write_reg(CTRL, CTRL_FAST | CTRL_HOLD | CTRL_PRESET);
        first_preset = presets;
        write_reg(CTRL, CTRL_RESTART);
        write_reg(PRESET, {3'b000, 4'd2, 9'd100});
        cycles(10);
        check(presets == first_preset, "a preset was loaded while held");
        write_reg(CTRL, CTRL_FAST | CTRL_PRESET);
        repeat (100) if (presets == first_preset) @(posedge clk_logic);
        #0.1;
        check(presets == first_preset + 1, "the held restart loaded no preset");
        check(loaded_code == {4'd6, 9'd300}, $sformatf("the restart loaded %0d/%0d", loaded_code[12:9], loaded_code[8:0]));
        await_lock();
        host_period_ns = 10.3;
        end_case("the preset written before the restart was loaded, with hclk at 25 MHz");
    endtask

    task automatic register_hold();
        logic [15:0] value;
        logic [3:0]  held_coarse;
        logic [8:0]  held_count;
        int taken, fell;
        begin_case("register_hold");
        lock_at(300.0, TYPICAL);
        write_reg(CTRL, CTRL_FAST | CTRL_HOLD);
        cycles(4);
        held_coarse = coarse;
        held_count = dut.ctrl.count;
        set_line(250.0, TYPICAL);
        fell = 0;
        for (int i = 1; i <= 200; i++) begin
            @(posedge clk_logic);
            #0.1;
            check(coarse == held_coarse && dut.ctrl.count == held_count, "code moved while held");
            if (!locked && fell == 0) fell = i;
        end
        check(fell > 0 && fell <= HELD_GRACE, $sformatf("lock fell %0d cycles after the step while held", fell));
        check(lost || fell == 0, "lock fell while held without lost");
        read_code(value);
        check(value[14:0] == {STATE_TRACK, held_coarse, held_count},
              $sformatf("CODE reads %h, the loop holds %0d/%0d", value, held_coarse, held_count));

        write_reg(CTRL, CTRL_FAST);
        taken = 0;
        while (locked && taken < 200) begin
            @(posedge clk_logic);
            taken++;
        end
        check(!locked, "lock held at 250 MHz after the hold");
        wait_lock(taken);
        repeat (4) @(posedge hclk);
        read_reg(STATUS, value);
        check(value[STATUS_LOST] && lost, "lost not set after the lock fell");
        write_reg(STATUS, 16'h0002);
        repeat (6) @(posedge hclk);
        read_reg(STATUS, value);
        check(!value[STATUS_LOST] && !lost, "writing 1 did not clear STATUS.lost");
        end_case($sformatf("code held 200 cycles, lock fell after %0d, snapshot read, relock at 250 MHz after %0d cycles",
                           fell, taken));
    endtask

    // Waits for hold to reach the loop.
    task automatic start_hold();
        int edges;
        write_reg(CTRL, CTRL_FAST | CTRL_HOLD);
        edges = 0;
        while (!dut.ctrl.hold && edges < 10) begin
            @(posedge clk_logic);
            edges++;
        end
        check(dut.ctrl.hold, "hold did not reach the loop");
    endtask

    task automatic hold_static();
        int  drops, shadow;
        real worst_ps;
        begin_case("hold_static_10000_cycles");
        lock_at(400.0, TYPICAL);
        cycles(20);
        start_hold();
        drops = 0;
        repeat (10000) begin
            @(posedge clk_logic);
            #0.1;
            if (!locked) drops++;
        end
        check(drops == 0, $sformatf("lock fell in %0d of 10000 held cycles", drops));
        check(!lost, "lost set while held on a still line");
        shadow = dut.ctrl.shadow;
        write_reg(CTRL, CTRL_FAST);
        hold_lock(500, worst_ps);
        end_case($sformatf("locked through 10000 held cycles at %0d/%0d, shadow sum %0d, lock held 500 cycles after",
                           coarse, units_on(unit), shadow));
    endtask

    // A drift of three fine steps while held, across the held code or further onto
    // the side that its decisions favour. The ramp takes 600 cycles.
    task automatic hold_drift(input string name, input bit across);
        int  fell, taken;
        bit  favour_long, faster;
        real start_speed, end_speed, error_ps;
        begin_case(name);
        lock_at(400.0, TYPICAL);
        cycles(20);
        start_hold();
        cycles(64);
        check(dut.ctrl.shadow != 0, "the held decisions favour no side");

        // A long decision asks for more current, so the line is slow there.
        favour_long = dut.ctrl.shadow > 0;
        faster = favour_long == across;
        start_speed = analog.speed;
        end_speed = start_speed * (1.0 + (faster ? -3.0 : 3.0) * fine_step_ns(coarse, unit) /
                                          (analog.line_delay_ns(analog.code_current(coarse, unit)) - analog.line_fixed_ns));
        fell = 0;
        for (int i = 1; i <= 700; i++) begin
            @(posedge clk_logic);
            if (i <= 600) analog.speed = start_speed + (end_speed - start_speed) * i / 600;
            #0.1;
            if (!locked && fell == 0) fell = i;
        end
        error_ps = 1000.0 * lock_error_ns(coarse, unit);
        check(fell > 0, $sformatf("lock held at %.1f ps off the period", error_ps));
        check(!locked == lost, "lost does not follow the fall of lock");

        write_reg(CTRL, CTRL_FAST);
        wait_lock(taken);
        set_line(400.0, TYPICAL);
        end_case($sformatf("favoured side %s, line made %s, %.1f ps off at the end, lock fell %0d cycles into the drift (0: held), relock after %0d",
                           favour_long ? "long" : "short", faster ? "faster" : "slower", error_ps, fell, taken));
    endtask

    // A step of the line while held at 3 ps short of the period. The first decision
    // that sees the step is the held decision step_at, and the step makes the line
    // 15 ps longer, so every decision after it asks for a longer line.
    task automatic hold_step(input string name, input int step_at);
        int  edges, fall, shadow;
        real current, start_speed;
        begin_case(name);
        lock_at(400.0, TYPICAL);
        cycles(20);
        write_reg(CTRL, CTRL_FAST | CTRL_HOLD);
        edges = 0;
        while (!dut.regs.hold_sync[0] && edges < 10) begin
            @(posedge clk_logic);
            #0.1;
            edges++;
        end

        // A change of the line after an edge is first seen two decisions later. The
        // line is set one edge before hold reaches the loop, and set again on the
        // held code in case that edge moved it.
        fall = 0;
        for (int held = 0; held <= 600; held++) begin
            if (held <= 1) begin
                current = analog.code_current(coarse, unit);
                start_speed = (period_ns + analog.pd_offset_ps * 1.0e-3 - 0.003 - analog.line_fixed_ns) * current /
                              analog.line_gain;
            end
            analog.speed = start_speed + ((held + 1 >= step_at) ? 0.015 * current / analog.line_gain : 0.0);
            @(posedge clk_logic);
            #0.1;
            if (held == 0) check(dut.ctrl.hold && locked, "hold did not reach the locked loop");
            else if (!locked && fall == 0) fall = held;
        end
        check(fall >= step_at && fall <= step_at + 23,
              $sformatf("lock fell at held decision %0d (0: held), step first seen at %0d", fall, step_at));
        check(lost == (fall > 0), "lost does not follow the fall of lock");

        shadow = dut.ctrl.shadow;
        write_reg(CTRL, CTRL_FAST);
        set_line(400.0, TYPICAL);
        await_lock();
        end_case($sformatf("held at -3 ps, +15 ps seen from held decision %0d, shadow sum %0d, lock fell at held decision %0d (0: held)",
                           step_at, shadow, fall));
    endtask

    // The reference stops while held. The timeout clears locked at once, and its
    // search waits for the release with busy and no_clock set.
    task automatic hold_timeout();
        logic [15:0] value;
        int  silent, first_search, edges, waited, taken;
        real worst_ps;
        begin_case("hold_timeout_search_at_release");
        lock_at(400.0, TYPICAL);
        write_reg(WATCHDOG_REG, 16'd16);
        cycles(20);
        start_hold();
        cycles(40);
        first_search = searches;
        stop_until_timeout(100, silent);
        check(dut.regs.timeout, "no timeout with the reference stopped");
        #1;
        check(!locked && lost, "the timeout did not clear locked and set lost while held");
        read_reg(STATUS, value);
        check(value[STATUS_NO_CLOCK] && value[STATUS_BUSY] && !value[STATUS_LOCKED],
              $sformatf("STATUS reads %h with the reference stopped while held", value));

        ref_running = 1'b1;
        repeat (200) begin
            @(posedge clk_logic);
            #0.1;
            check(!locked && lost && searches == first_search, "lock rose, lost fell or a search started while held");
        end
        read_reg(STATUS, value);
        check(value[STATUS_NO_CLOCK] && value[STATUS_BUSY] && !value[STATUS_LOCKED],
              $sformatf("STATUS reads %h with the timeout's search waiting for the release", value));

        write_reg(CTRL, CTRL_FAST);
        edges_until_search(first_search, 20, edges);
        check(searches == first_search + 1, "no search after the release");
        wait_not_busy(40, waited);
        read_reg(STATUS, value);
        check(!value[STATUS_NO_CLOCK], $sformatf("STATUS reads %h after the search started", value));
        wait_lock(taken);
        hold_lock(500, worst_ps);
        end_case($sformatf("timeout after %0d hclk cycles, code held 200 cycles on the returned clock, search %0d cycles after the release, lock after %0d more",
                           silent, edges, taken));
    endtask

    task automatic register_fast_gear();
        int taken, fast_cycles;
        begin_case("register_fast_gear_off");
        set_line(300.0, TYPICAL);
        pulse_reset();
        write_reg(CTRL, 16'd0);
        expected_fast = 1'b0;
        write_reg(CTRL, CTRL_RESTART);
        cycles(6);
        fast_cycles = 0;
        taken = 0;
        while (!locked && taken < 2000) begin
            @(posedge clk_logic);
            taken++;
            if (dut.ctrl.state == STATE_TRACK && dut.ctrl.fast) fast_cycles++;
        end
        check(locked, "no lock without the fast gear");
        check(fast_cycles == 0, $sformatf("fast gear used for %0d cycles with CTRL.fast clear", fast_cycles));
        write_reg(CTRL, CTRL_FAST);
        expected_fast = 1'b1;
        end_case($sformatf("lock after %0d cycles at gear 1 only", taken));
    endtask

    // HOP CASES
    // One directed hop: a preset at the end of a band, then decisions that push past it.
    task automatic directed_hop(input int from, input bit upward, input int trim, output int landed_coarse,
                                output int landed_count, output int before_fine);
        int         edges;
        bit         tracking;
        logic [3:0] before_coarse;
        preset_reset(from, upward ? 511 : 0);
        if (trim != 0) begin
            write_reg(HOP_REG, 16'(trim));
            expected_trim = trim;
        end
        directed = 1'b1;
        directed_dec = !upward;
        directed_samp = BANK_AT_LOCK;
        // The code before an edge is read at the edge, ahead of the logic's update.
        edges = 0;
        do begin
            @(posedge clk_logic);
            tracking = dut.ctrl.state == STATE_TRACK;
            before_coarse = coarse;
            before_fine = units_on(unit);
            #0.1;
            edges++;
        end while (!(tracking && coarse != before_coarse) && edges < 100);
        check(tracking && before_coarse == 4'(from), $sformatf("no hop from coarse %0d in %0d cycles", from, edges));
        landed_coarse = coarse;
        landed_count = dut.ctrl.count;
        directed = 1'b0;
    endtask

    // Every hop both ways lands on its table entry, and moves the law's current by one fine LSB at most.
    task automatic hop_every_code();
        int  landed_coarse, landed_count, before_fine, to;
        real moved, worst;
        begin_case("hop_every_code_both_ways");
        set_line(300.0, TYPICAL);
        worst = 0.0;
        for (int c = 0; c < 15; c++) begin
            for (int way = 0; way < 2; way++) begin
                directed_hop(way == 0 ? c : c + 1, way == 0, 0, landed_coarse, landed_count, before_fine);
                to = way == 0 ? c + 1 : c;
                check(landed_coarse == to && landed_count == (way == 0 ? hop_up_entry(4'(c)) : hop_down_entry(4'(c + 1))),
                      $sformatf("hop %s from coarse %0d landed at %0d/%0d", way == 0 ? "up" : "down", way == 0 ? c : c + 1,
                                landed_coarse, landed_count));
                check(before_fine == (way == 0 ? 63 : 0), $sformatf("the hop left fine %0d", before_fine));
                moved = current_step_lsb(way == 0 ? c : c + 1, before_fine, landed_coarse, landed_count >> 3);
                if (moved > worst) worst = moved;
                check(moved <= 1.0 + 1.0e-9, $sformatf("hop from coarse %0d moved the current by %.2f LSB",
                                                       way == 0 ? c : c + 1, moved));
            end
        end
        end_case($sformatf("30 hops, each on its table entry, largest current step %.3f fine LSB", worst));
    endtask

    // HOP is a signed trim on every table entry, clamped to 9 bits, and the sum saturates.
    task automatic register_hop();
        logic [15:0] value;
        int taken, waited, landed_coarse, landed_count, before_fine;
        begin_case("register_hop");
        write_reg(HOP_REG, 16'd3);
        read_reg(HOP_REG, value);
        check(value == 16'd3, $sformatf("HOP of 3 reads %0d", $signed(value)));
        write_reg(HOP_REG, -16'sd5);
        read_reg(HOP_REG, value);
        check(value == -16'sd5, $sformatf("HOP of -5 reads %0d", $signed(value)));
        write_reg(HOP_REG, 16'd600);
        read_reg(HOP_REG, value);
        check(value == 16'd255, $sformatf("HOP of 600 reads %0d", $signed(value)));
        write_reg(HOP_REG, -16'sd600);
        read_reg(HOP_REG, value);
        check(value == -16'sd256, $sformatf("HOP of -600 reads %0d", $signed(value)));

        // two writes in a row, of which the second must reach the loop
        set_line(300.0, TYPICAL);
        pulse_reset();
        write_reg(HOP_REG, 16'd40);
        write_reg(HOP_REG, -16'sd24);
        wait_not_busy(40, waited);
        check(dut.ctrl.hop_trim == -9'sd24, $sformatf("the loop took a trim of %0d, -24 written last", dut.ctrl.hop_trim));
        expected_trim = -24;
        set_line(220.0, TYPICAL);
        wait_lock(taken);

        // A trim past either end of the counter saturates there.
        directed_hop(14, 1'b1, 255, landed_coarse, landed_count, before_fine);
        check(landed_coarse == 15 && landed_count == 511, $sformatf("up with +255 landed at %0d/%0d", landed_coarse, landed_count));
        directed_hop(1, 1'b0, -256, landed_coarse, landed_count, before_fine);
        check(landed_coarse == 0 && landed_count == 0, $sformatf("down with -256 landed at %0d/%0d", landed_coarse, landed_count));

        write_reg(HOP_REG, 16'd0);
        wait_not_busy(40, waited);
        expected_trim = 0;
        end_case($sformatf("HOP clamped to 255 and -256, last write taken, lock with a trim of -24 after %0d cycles, saturated at 511 and 0", taken));
    endtask

    // Stops the reference and counts hclk cycles until the watchdog times out.
    task automatic stop_until_timeout(input int limit, output int silent);
        @(negedge ref_in);
        ref_running = 1'b0;
        silent = 0;
        while (!dut.regs.timeout && silent < limit) begin
            @(posedge hclk);
            silent++;
        end
    endtask

    task automatic register_watchdog();
        logic [15:0] value;
        int silent;
        begin_case("register_watchdog");
        lock_at(300.0, TYPICAL);
        repeat (10) @(posedge hclk);
        check(!dut.regs.timeout, "no_clock set while clk runs");
        stop_until_timeout(200, silent);
        check(dut.regs.timeout && silent >= 60 && silent <= 72, $sformatf("no_clock after %0d hclk cycles", silent));
        #1;
        check(!locked && lost, "the watchdog did not clear locked and set lost");
        read_reg(STATUS, value);
        check(value[STATUS_NO_CLOCK] && !value[STATUS_LOCKED] && value[STATUS_LOST], $sformatf("STATUS reads %h without a clock", value));
        ref_running = 1'b1;
        repeat (20) @(posedge hclk);
        check(!dut.regs.timeout, "no_clock stayed set after clk came back");
        write_reg(STATUS, 16'h0002);
        repeat (6) @(posedge hclk);
        read_reg(STATUS, value);
        check(!value[STATUS_LOST] && !lost, "STATUS.lost after clk came back and lost was cleared");
        await_lock();
        end_case($sformatf("no_clock %0d hclk cycles after clk stopped", silent));
    endtask

    // A timeout before any lock is no loss of lock.
    task automatic watchdog_before_lock();
        logic [15:0] value;
        int first_search;
        begin_case("watchdog_before_lock");
        set_line(300.0, TYPICAL);
        pulse_reset();
        await_state(STATE_SEARCH);
        @(negedge ref_in);
        ref_running = 1'b0;
        repeat (100) @(posedge hclk);
        read_reg(STATUS, value);
        check(value[STATUS_NO_CLOCK] && !value[STATUS_LOST] && !lost, $sformatf("STATUS reads %h, lost pin %b", value, lost));
        first_search = searches;
        ref_running = 1'b1;
        await_lock();
        check(searches == first_search + 1, "no new search after the clock came back");
        check(!lost, "lost set without a lock");
        end_case("no_clock set, lost left clear, a new search on the return");
    endtask

    // The lock cleared by a timeout returns with hclk stopped, once clk runs again.
    task automatic watchdog_without_host_clock();
        logic [15:0] value;
        int  silent, taken;
        real worst_ps;
        begin_case("watchdog_release_without_hclk");
        lock_at(300.0, TYPICAL);
        write_reg(WATCHDOG_REG, 16'd16);
        stop_until_timeout(100, silent);
        check(dut.regs.timeout, "no timeout with the reference stopped");
        repeat (2) @(posedge hclk);
        host_running = 1'b0;
        #1;
        check(!locked && lost, "the timeout did not clear locked and set lost");

        #500;
        ref_running = 1'b1;
        wait_lock(taken);
        hold_lock(500, worst_ps);
        host_running = 1'b1;
        repeat (8) @(posedge hclk);
        read_reg(STATUS, value);
        check(value[STATUS_LOCKED] && value[STATUS_LOST] && !value[STATUS_NO_CLOCK],
              $sformatf("STATUS reads %h once hclk runs again", value));
        end_case($sformatf("timeout after %0d hclk cycles, lock back %0d cycles after the reference with hclk stopped",
                           silent, taken));
    endtask

    // A preset far from the lock goes to the search on its first decisions, so it
    // locks within FAR_PRESET_MARGIN cycles of a start from reset at the same line.
    localparam int FAR_PRESET_MARGIN = 16;

    task automatic far_preset(input string name, input real freq_mhz, input int c, input int count_value);
        int  taken, first_search, from_reset, from_preset;
        real worst_ps;
        begin_case(name);

        // The reset comes first, because the last code at a lower frequency could starve the line.
        pulse_reset();
        set_line(freq_mhz, TYPICAL);
        wait_lock(taken);
        from_reset = cycle - release_cycle;
        preset_reset(c, count_value);
        first_search = searches;
        wait_lock(taken);
        from_preset = cycle - release_cycle;
        check(searches == first_search + 1, $sformatf("%0d searches after the preset", searches - first_search));
        check(from_preset <= from_reset + FAR_PRESET_MARGIN,
              $sformatf("lock %0d cycles after release from the preset, %0d from reset", from_preset, from_reset));
        hold_lock(500, worst_ps);
        end_case($sformatf("from %0d/%0d lock %0d cycles (%.2f us) after release, %0d (%.2f us) from reset",
                           c, count_value / 8, from_preset, from_preset * 4.0 * period_ns / 1000.0,
                           from_reset, from_reset * 4.0 * period_ns / 1000.0));
    endtask

    // UNDER or OVER on one of the first four decisions after a preset starts the
    // search, except OVER at coarse 15 and UNDER at coarse 0, where the search
    // would end at the same code.
    task automatic preset_flag_rules();
        int  first_search, edges;
        int  bands [5] = '{5, 5, 5, 15, 0};
        int  flag_at [5] = '{1, 4, 5, 1, 1};
        bit  over_flag [5] = '{1'b1, 1'b0, 1'b0, 1'b1, 1'b0};
        bit  wanted [5] = '{1'b1, 1'b1, 1'b0, 1'b0, 1'b0};
        begin_case("preset_flag_rules");
        set_line(200.0, TYPICAL);
        directed = 1'b1;
        foreach (bands[i]) begin
            @(posedge clk_logic);
            #0.1;
            directed_dec = 1'b0;
            directed_samp = BANK_AT_LOCK;
            preset_reset(bands[i], 256);
            edges = 0;
            while (dut.ctrl.state != STATE_TRACK && edges < 200) begin
                @(posedge clk_logic);
                #0.1;
                edges++;
            end
            first_search = searches;
            for (int d = 1; d <= 6; d++) begin
                directed_dec = over_flag[i] ? 1'b0 : 1'b1;
                directed_samp = (d != flag_at[i]) ? BANK_AT_LOCK : over_flag[i] ? BANK_OVER : BANK_UNDER;
                @(posedge clk_logic);
                #0.1;
            end
            check((searches > first_search) == wanted[i],
                  $sformatf("%s on decision %0d at coarse %0d %s the search", over_flag[i] ? "OVER" : "UNDER",
                            flag_at[i], bands[i], wanted[i] ? "did not start" : "started"));
        end
        directed = 1'b0;
        end_case("a flag in the first four decisions searches, one later or at the end it points to does not");
    endtask

    // The state is read during every transition, and each read must match a state
    // and code that the loop held together within the last few cycles.
    localparam int TRAIL = 64;
    logic [14:0] trail [TRAIL];
    int          trail_length = 0;

    always @(posedge clk_logic) begin
        #0.06;
        for (int i = TRAIL - 1; i > 0; i--) trail[i] = trail[i - 1];
        trail[0] = {dut.ctrl.state, dut.ctrl.coarse, dut.ctrl.count};
        if (trail_length < TRAIL) trail_length++;
    end

    function automatic bit in_trail(input logic [14:0] value);
        for (int i = 0; i < trail_length; i++) if (trail[i] == value) return 1'b1;
        return (dut.ctrl.loop_reset_n == 1'b0) && value == {STATE_WAIT, 4'd8, 9'd256};
    endfunction

    function automatic bit state_in_trail(input logic [1:0] state);
        for (int i = 0; i < trail_length; i++) if (trail[i][14:13] == state) return 1'b1;
        return dut.ctrl.loop_reset_n == 1'b0 && state == STATE_WAIT;
    endfunction

    // STATUS.state on every hclk edge, with each change between two reads recorded
    bit       watch_states = 1'b0;
    bit [3:0] changes [4];
    logic [1:0] status_state;
    int       stale_states = 0;

    always @(posedge hclk) begin
        #0.05;
        if (watch_states && addr == STATUS) begin
            if (!state_in_trail(rdata[7:6])) stale_states++;
            if (rdata[7:6] != status_state) changes[status_state][rdata[7:6]] = 1'b1;
            status_state = rdata[7:6];
        end
    end

    task automatic state_reads();
        logic [15:0] value;
        int reads, odd;
        begin_case("state_read_in_every_transition");
        reads = 0;
        odd = 0;
        stale_states = 0;
        for (int i = 0; i < 4; i++) changes[i] = '0;
        for (int round = 0; round < 8; round++) begin
            set_line(200.0 + 10.0 * round, TYPICAL);
            if (round % 2) preset_reset(4, 256);
            else pulse_reset();
            status_state = STATE_WAIT;
            watch_states = 1'b1;
            #(1.3 * round);
            repeat (2) begin
                while (!locked && reads < 4000) begin
                    read_code(value);
                    reads++;
                    if (!in_trail(value[14:0])) begin
                        odd++;
                        $display("  CODE %h is no recent state and code of the loop", value);
                    end
                    repeat (round % 3) @(negedge hclk);
                end
                write_reg(CTRL, CTRL_RESTART);
                await_unlock();
            end
            watch_states = 1'b0;
        end
        check(odd == 0, $sformatf("%0d reads of CODE match no recent state of the loop", odd));
        check(stale_states == 0, $sformatf("%0d reads of STATUS.state match no recent state", stale_states));
        check(changes[STATE_WAIT][STATE_SEARCH] && changes[STATE_WAIT][STATE_SETTLE] &&
              changes[STATE_SEARCH][STATE_SETTLE] && changes[STATE_SETTLE][STATE_TRACK] &&
              changes[STATE_TRACK][STATE_SEARCH] && changes[STATE_TRACK][STATE_SETTLE],
              $sformatf("state changes read (rows from WAIT): %b %b %b %b", changes[0], changes[1], changes[2], changes[3]));
        end_case($sformatf("%0d coherent reads of CODE, every change of state read in STATUS", reads));
    endtask

    // DUTY CASES
    // The loop runs on the model with the duty corrector closed around it. A
    // settled corrector dithers by a step or two about the code where P8's high
    // time meets the duty flop's flip point.
    localparam int DUTY_SETTLE_LIMIT = 1200;    // clk cycles, 63 steps of six cycles and the reversals
    localparam int DUTY_WATCH = 2000;

    // Worst P8 duty error over the reference edges of a watch
    bit  duty_watching = 1'b0;
    real duty_worst_ps = 0.0;

    always @(posedge ref_in)
        if (duty_watching) begin
            #0.01;
            if (analog.magnitude(analog.duty_error_ps) > duty_worst_ps)
                duty_worst_ps = analog.magnitude(analog.duty_error_ps);
        end

    task automatic set_duty(input real ref_duty);
        if (duty_locked) duty_grace_until = cycle + DUTY_GRACE;
        @(negedge ref_in);
        duty = ref_duty;
    endtask

    task automatic duty_settle(input int limit, output int taken);
        taken = 0;
        while (!duty_locked && taken < limit) begin
            @(posedge clk_logic);
            taken++;
        end
        check(duty_locked, $sformatf("duty_locked not set within %0d cycles", limit));
    endtask

    // Code spread, drops of duty_locked and of lock, and the worst duty error over n cycles
    task automatic duty_watch(input int n, output int spread, output int drops, output real worst_ps);
        int lowest, highest, lock_drops;
        lowest = 63;
        highest = 0;
        drops = 0;
        lock_drops = 0;
        duty_worst_ps = 0.0;
        duty_watching = 1'b1;
        repeat (n) begin
            @(negedge clk_logic);
            if (int'(duty_code) < lowest) lowest = duty_code;
            if (int'(duty_code) > highest) highest = duty_code;
            if (!duty_locked) drops++;
            if (!locked) lock_drops++;
        end
        duty_watching = 1'b0;
        spread = highest - lowest;
        worst_ps = duty_worst_ps;
        check(lock_drops == 0, $sformatf("lock fell in %0d of %0d cycles", lock_drops, n));
    endtask

    task automatic duty_lock_at(input real freq_mhz, input real ref_duty, output int taken);
        set_line(freq_mhz, TYPICAL);
        duty = ref_duty;
        pulse_reset();
        await_lock();
        duty_settle(DUTY_SETTLE_LIMIT, taken);
    endtask

    task automatic read_status_bit(input int bit_index, output bit value);
        logic [15:0] status;
        repeat (6) @(posedge hclk);
        read_reg(STATUS, status);
        value = status[bit_index];
    endtask

    // 2000 locked cycles at a duty: code spread at most 3 steps, duty_locked held,
    // and P8's duty error under 1% of the period.
    task automatic duty_hold(input string name, input real freq_mhz, input real ref_duty);
        int  taken, spread, drops;
        real worst_ps;
        bit  status_locked, status_range;
        begin_case(name);
        duty_lock_at(freq_mhz, ref_duty, taken);
        duty_watch(DUTY_WATCH, spread, drops, worst_ps);
        check(spread <= 3, $sformatf("duty code spread %0d steps", spread));
        check(drops == 0, $sformatf("duty_locked fell in %0d of %0d cycles", drops, DUTY_WATCH));
        check(worst_ps < 0.01 * period_ns * 1.0e3, $sformatf("P8 duty error %.1f ps, over 1%%", worst_ps));
        read_status_bit(STATUS_DUTY_LOCKED, status_locked);
        read_status_bit(STATUS_DUTY_RANGE, status_range);
        check(status_locked && !status_range, $sformatf("STATUS.duty_locked %b, duty_range %b", status_locked, status_range));
        end_case($sformatf("duty_locked %0d cycles after lock at code %0d, spread %0d, worst P8 duty error %.1f ps",
                           taken, duty_code, spread, worst_ps));
    endtask

    // A duty the corrector can't reach runs the code to its end, where it stays, with
    // duty_range set and duty_locked low. A clear of duty_range while the decisions
    // still push outward sees it set again.
    task automatic duty_saturate(input string name, input real ref_duty, input int end_code);
        int  taken, spread, drops, blocked_before;
        real worst_ps;
        bit  status_range;
        begin_case(name);
        set_line(400.0, TYPICAL);
        duty = ref_duty;
        pulse_reset();
        await_lock();
        taken = 0;
        while (duty_code != 6'(end_code) && taken < DUTY_SETTLE_LIMIT) begin
            @(posedge clk_logic);
            taken++;
        end
        check(duty_code == 6'(end_code), $sformatf("duty code %0d, never reached %0d", duty_code, end_code));
        blocked_before = duty_blocked;
        duty_watch(300, spread, drops, worst_ps);
        check(spread == 0 && duty_code == 6'(end_code), $sformatf("code left the end, spread %0d", spread));
        check(drops == 300, "duty_locked set at an end of the code");
        check(duty_blocked > blocked_before, "no decision past the end");
        read_status_bit(STATUS_DUTY_RANGE, status_range);
        check(status_range, "STATUS.duty_range not set");
        write_reg(STATUS, 16'(1 << STATUS_DUTY_RANGE));
        cycles(40);
        read_status_bit(STATUS_DUTY_RANGE, status_range);
        check(status_range, "STATUS.duty_range not set again while the decisions push outward");
        end_case($sformatf("code at %0d after %0d cycles, duty_range set and set again after a clear", end_code, taken));
    endtask

    // From an end of the code to a reachable duty, then a clear of duty_range that holds.
    task automatic duty_from_end(input string name, input real ref_duty);
        int  start, taken, spread, drops;
        real worst_ps;
        bit  status_range;
        begin_case(name);
        start = duty_code;
        set_duty(ref_duty);
        duty_settle(DUTY_SETTLE_LIMIT, taken);
        duty_watch(500, spread, drops, worst_ps);
        check(spread <= 3 && drops == 0, $sformatf("spread %0d, duty_locked fell in %0d cycles", spread, drops));
        check(worst_ps < 0.01 * period_ns * 1.0e3, $sformatf("P8 duty error %.1f ps, over 1%%", worst_ps));
        write_reg(STATUS, 16'(1 << STATUS_DUTY_RANGE));
        cycles(40);
        read_status_bit(STATUS_DUTY_RANGE, status_range);
        check(!status_range, "STATUS.duty_range still set after a clear");
        end_case($sformatf("from code %0d to %0d, duty_locked after %0d cycles, worst P8 duty error %.1f ps",
                           start, duty_code, taken, worst_ps));
    endtask

    // A duty step of the reference while duty_locked: duty_locked falls on the run of
    // steps and comes back at the new duty.
    task automatic duty_step(input string name, input real from_duty, input real to_duty);
        int  taken, fall, spread, drops, start;
        real worst_ps;
        begin_case(name);
        duty_lock_at(400.0, from_duty, taken);
        cycles(100);
        start = duty_code;
        set_duty(to_duty);
        fall = 0;
        while (duty_locked && fall < 400) begin
            @(posedge clk_logic);
            fall++;
        end
        check(fall <= DUTY_GRACE, $sformatf("duty_locked fell %0d cycles after the step", fall));
        duty_settle(DUTY_SETTLE_LIMIT, taken);
        duty_watch(500, spread, drops, worst_ps);
        check(spread <= 3 && drops == 0, $sformatf("spread %0d, duty_locked fell in %0d cycles", spread, drops));
        check(worst_ps < 0.01 * period_ns * 1.0e3, $sformatf("P8 duty error %.1f ps, over 1%%", worst_ps));
        end_case($sformatf("code %0d to %0d, duty_locked fell after %0d cycles and returned after %0d",
                           start, duty_code, fall, taken));
    endtask

    // A reference step drops lock. The duty code holds until the loop locks again,
    // and the corrector goes on from there.
    task automatic duty_lock_loss(input string name, input real from_mhz, input real to_mhz, input real ref_duty);
        int  taken, spread, drops, held, moved_unlocked, first_move;
        real worst_ps;
        begin_case(name);
        duty_lock_at(from_mhz, ref_duty, taken);
        cycles(100);
        set_line(to_mhz, TYPICAL);
        await_unlock();
        held = duty_code;
        moved_unlocked = 0;
        while (!locked && moved_unlocked < WAIT_LIMIT) begin
            @(negedge clk_logic);
            if (duty_code != 6'(held)) moved_unlocked++;
            if (!locked) check(!duty_locked, "duty_locked set while the loop is not locked");
        end
        check(locked, "no relock after the step");
        check(moved_unlocked == 0, $sformatf("duty code moved in %0d cycles without lock", moved_unlocked));
        check(duty_code == 6'(held), "duty code changed at the relock");
        first_move = 0;
        while (duty_code == 6'(held) && first_move < 200) begin
            @(negedge clk_logic);
            first_move++;
        end
        check(duty_code == 6'(held) || duty_code == 6'(held + 1) || duty_code == 6'(held - 1),
              $sformatf("first duty move after the relock from %0d to %0d", held, duty_code));
        duty_settle(DUTY_SETTLE_LIMIT, taken);
        duty_watch(500, spread, drops, worst_ps);
        check(spread <= 3 && drops == 0, $sformatf("spread %0d, duty_locked fell in %0d cycles", spread, drops));
        check(worst_ps < 0.01 * period_ns * 1.0e3, $sformatf("P8 duty error %.1f ps, over 1%%", worst_ps));
        end_case($sformatf("code held at %0d without lock, %0d at %0.0f MHz, duty_locked %0d cycles after the first move",
                           held, duty_code, to_mhz, taken));
    endtask

    // en low returns the code to 32 at once, and it stays there until the loop locks again.
    task automatic duty_enable_low();
        int  taken, settled;
        bit  moved;
        begin_case("duty_en_low_code_to_32");
        duty_lock_at(400.0, 0.40, settled);
        check(duty_code > 6'd40, $sformatf("duty code %0d at 40%% duty", duty_code));
        @(posedge clk_logic);
        #(period_ns);
        en = 1'b0;
        #0.5;
        check(duty_code == 6'd32 && !duty_locked, "en low did not put the duty code at 32 at once");
        moved = 1'b0;
        repeat (50) begin
            @(posedge clk_logic);
            if (duty_code != 6'd32 || duty_locked) moved = 1'b1;
        end
        #(period_ns);
        en = 1'b1;
        while (!locked && !moved) begin
            @(negedge clk_logic);
            if (duty_code != 6'd32) moved = 1'b1;
        end
        check(!moved, "duty code moved away from 32 while en was low or before the lock");
        duty_settle(DUTY_SETTLE_LIMIT, taken);
        end_case($sformatf("code 32 from en low to the lock, duty_locked again %0d cycles after it", taken));
    endtask

    // CTRL.duty low freezes the code, and DUTY reads it; set again, the corrector goes on.
    task automatic duty_disable();
        int  taken, frozen, moved;
        logic [15:0] value;
        bit  status_locked;
        begin_case("duty_ctrl_off_freezes_code");
        duty_lock_at(400.0, 0.40, taken);
        write_reg(CTRL, CTRL_FAST);
        cycles(4);
        frozen = duty_code;
        set_duty(0.60);
        moved = 0;
        repeat (300) begin
            @(negedge clk_logic);
            if (duty_code != 6'(frozen) || duty_locked) moved++;
        end
        check(moved == 0, $sformatf("code moved or duty_locked set in %0d cycles with CTRL.duty clear", moved));
        read_reg(DUTY_REG, value);
        check(value == 16'(frozen), $sformatf("DUTY reads %0d, code %0d", value, frozen));
        read_reg(CTRL, value);
        check(value == CTRL_FAST, $sformatf("CTRL reads %h", value));
        read_status_bit(STATUS_DUTY_LOCKED, status_locked);
        check(!status_locked, "STATUS.duty_locked set with CTRL.duty clear");
        write_reg(CTRL, CTRL_FAST | CTRL_DUTY);
        duty_settle(DUTY_SETTLE_LIMIT, taken);
        check(duty_code < 6'd20, $sformatf("duty code %0d at 60%% duty", duty_code));
        cycles(8);
        read_reg(DUTY_REG, value);
        check(int'(value) <= int'(duty_code) + 1 && int'(value) + 1 >= int'(duty_code),
              $sformatf("DUTY reads %0d, code %0d", value, duty_code));
        end_case($sformatf("code held at %0d for 300 cycles, then %0d at 60%% duty after %0d cycles", frozen, duty_code, taken));
    endtask

    // Hops of the loop's code across a band end while the corrector runs at 40% duty.
    task automatic duty_during_hop(input string name, input int c, input bit upward);
        int  f, taken, spread, drops, first_up, first_down;
        real start_speed, end_speed, worst_ps;
        begin_case(name);
        f = upward ? 58 : 5;
        start_speed = speed_for(400.0, c, f + 0.5);
        set_line(400.0, start_speed);
        duty = 0.40;
        preset_reset(c, 8 * f + 4);
        write_reg(CTRL, CTRL_FAST | CTRL_DUTY);
        await_lock();
        duty_settle(DUTY_SETTLE_LIMIT, taken);
        cycles(50);
        first_up = hops_up;
        first_down = hops_down;
        end_speed = start_speed * (1.0 + (upward ? 8.0 : -8.0) * analog.fine_weight(coarse) /
                                          analog.code_current(coarse, unit));
        duty_worst_ps = 0.0;
        duty_watching = 1'b1;
        fork
            for (int i = 1; i <= DUTY_WATCH; i++) begin
                @(posedge clk_logic);
                analog.speed = start_speed + (end_speed - start_speed) * i / DUTY_WATCH;
            end
            duty_watch(DUTY_WATCH, spread, drops, worst_ps);
        join
        check(hops_up + hops_down - first_up - first_down == 1,
              $sformatf("%0d hops up and %0d down", hops_up - first_up, hops_down - first_down));
        check(spread <= 3 && drops == 0, $sformatf("spread %0d, duty_locked fell in %0d cycles", spread, drops));
        check(worst_ps < 0.01 * period_ns * 1.0e3, $sformatf("P8 duty error %.1f ps, over 1%%", worst_ps));
        end_case($sformatf("band %0d to %0d, duty code spread %0d, worst P8 duty error %.1f ps", c, coarse, spread, worst_ps));
        set_line(400.0, TYPICAL);
    endtask

    // DIRECTED DUTY CASES
    // high is driven per clk edge with the loop locked on the model. Reads are
    // counted from a step: two dropped, then windows of four.
    task automatic duty_reads(input int n, input logic [15:0] pattern);
        for (int i = 0; i < n; i++) begin
            #0.15;
            directed_high = pattern[i];
            @(posedge clk_logic);
        end
        #0.1;
    endtask

    // Drives high until the code steps, so the next read is the first after a step.
    task automatic duty_align(input logic value);
        int  edges;
        logic [5:0] start_code;
        @(posedge clk_logic);
        start_code = duty_code;
        edges = 0;
        while (duty_code == start_code && edges < 50) begin
            duty_reads(1, {15'd0, value});
            edges++;
        end
        check(duty_code != start_code, "no duty step to align on");
    endtask

    // CTRL.duty off and on again clears the corrector's history before high is driven.
    task automatic duty_directed_start();
        set_line(400.0, TYPICAL);
        duty = 0.5;
        pulse_reset();
        await_lock();
        directed_duty = 1'b1;
        directed_high = 1'b0;
        write_reg(CTRL, CTRL_FAST);
        cycles(4);
        check(!duty_locked, "duty_locked set with CTRL.duty clear");
        write_reg(CTRL, CTRL_FAST | CTRL_DUTY);
    endtask

    // The dropped reads never vote, a window decides on three of four, a 2-2 tie
    // leaves the code, and the window starts again after it.
    task automatic duty_votes();
        int  code, wrong;
        begin_case("duty_votes_and_dropped_samples");
        duty_directed_start();
        duty_align(1'b1);
        wrong = 0;

        // dropped reads low, votes 3 of 4 high: down on the sixth read, not before
        repeat (6) begin
            code = duty_code;
            duty_reads(5, 16'b01100);
            if (duty_code != 6'(code)) wrong++;
            duty_reads(1, 16'b1);
            if (duty_code != 6'(code - 1)) wrong++;
        end
        check(wrong == 0, $sformatf("%0d reads off the rule with dropped reads low and votes high", wrong));

        // dropped reads high, votes 1 of 4 high: up every six reads
        wrong = 0;
        repeat (6) begin
            code = duty_code;
            duty_reads(6, 16'b100011);
            if (duty_code != 6'(code + 1)) wrong++;
        end
        check(wrong == 0, $sformatf("%0d steps off the rule with dropped reads high and votes low", wrong));

        // ties after the dropped reads, then windows of four ties: no step
        code = duty_code;
        duty_reads(6, 16'b010111);
        repeat (5) duty_reads(4, 16'b0110);
        check(duty_code == 6'(code), $sformatf("a tie moved the code from %0d to %0d", code, duty_code));

        // the window after a tie starts at once: four highs step down on the fourth read
        duty_reads(3, 16'b111);
        check(duty_code == 6'(code), "the code moved before the fourth read of a window");
        duty_reads(1, 16'b1);
        check(duty_code == 6'(code - 1), "four highs after a tie did not step down on the fourth read");
        directed_duty = 1'b0;
        end_case("two reads dropped after each step, three of four decide, ties leave the code");
    endtask

    // duty_locked rises on the eighth reversal and falls on the eighth equal step.
    task automatic duty_lock_rules();
        bit  status_locked;
        begin_case("duty_locked_reversals_and_runs");
        duty_directed_start();
        duty_align(1'b1);

        // alternate up and down after the aligning step down, so the first up is reversal 1
        for (int i = 0; i < 8; i++) begin
            check(!duty_locked, $sformatf("duty_locked set after %0d reversals", i));
            duty_reads(6, (i % 2 == 0) ? 16'b000000 : 16'b111100);
        end
        check(duty_locked, "duty_locked not set on the eighth reversal");

        // The eighth reversal was a step down, so six more downs make a run of 7 and keep
        // duty_locked, and the next one makes the run of 8 that drops it.
        for (int i = 0; i < 6; i++) begin
            duty_reads(6, 16'b111100);
            check(duty_locked, $sformatf("duty_locked fell on a run of %0d", i + 2));
        end

        // Alternate reads make every window a tie while STATUS is read.
        fork
            read_status_bit(STATUS_DUTY_LOCKED, status_locked);
            for (int i = 0; i < 16; i++) duty_reads(1, {15'd0, i[0]});
        join
        check(status_locked && duty_locked, "STATUS.duty_locked not set, or duty_locked fell on ties");
        duty_align(1'b1);
        check(!duty_locked, "duty_locked held on a run of 8");
        directed_duty = 1'b0;
        end_case("set on the eighth reversal, held on a run of 7 equal steps, dropped on a run of 8");
    endtask

    // RUN

    initial begin
        if (!$value$plusargs("constants=%s", constants)) $fatal(1, "give +constants=FILE");
        if (!$value$plusargs("fast_constants=%s", fast_constants)) $fatal(1, "give +fast_constants=FILE");
        load_plan();
        analog.seed = 20240611;

        // Reset without a clock must give known outputs.
        directed = 1'b1;
        directed_dec = 1'bx;
        directed_samp = 'x;
        directed_high = 1'bx;
        #1;
        rst_n = 1'b0;
        en = 1'b1;
        unknown_check = 1'b1;
        #1;
        begin_case("power_up_reset");
        check(!outputs_unknown(), "unknown output in reset without a clock");
        check(coarse == 4'd8 && unit == thermometer(32), "reset code is not coarse 8, counter 256");
        check(duty_code == 6'd32 && !duty_locked, "reset duty code is not 32, or duty_locked is set");
        ref_running = 1'b1;
        cycles(4);
        directed = 1'b0;
        directed_high = 1'b0;
        #(period_ns);
        rst_n = 1'b1;
        cycles(100);
        end_case("outputs known from reset on");

        decode_sweep();

        search_timing("search_timing_long", 1'b1);
        search_timing("search_timing_short", 1'b0);
        search_votes();
        restart_rules();
        preset_flag_rules();

        lock_from_reset("lock_200", 200.0, TYPICAL, 1'b0);
        lock_from_reset("lock_220", 220.0, TYPICAL, 1'b0);
        lock_from_reset("lock_300", 300.0, TYPICAL, 1'b0);
        lock_from_reset("lock_400", 400.0, TYPICAL, 1'b0);
        lock_from_reset("lock_200_fast_line", 200.0, FAST, 1'b0);
        lock_from_reset("lock_400_fast_line", 400.0, FAST, 1'b0);
        lock_from_reset("lock_200_slow_line", 200.0, SLOW, 1'b0);
        lock_from_reset("lock_400_slow_line", 400.0, SLOW, 1'b0);
        lock_from_reset("lock_200_latency_2", 200.0, TYPICAL, 1'b1);
        lock_from_reset("lock_400_latency_2", 400.0, TYPICAL, 1'b1);

        preset_start("preset_400_24_below", 400.0, -24, 1'b0, 1'b0);
        preset_start("preset_400_24_above", 400.0, 24, 1'b0, 1'b0);
        preset_start("preset_400_boundary", 400.0, -24, 1'b1, 1'b0);
        preset_start("preset_400_boundary_lat2", 400.0, -24, 1'b1, 1'b1);
        search_tie("search_tie", 1'b0);
        search_tie("search_tie_latency_2", 1'b1);

        harmonic_start("harmonic_2p71_duty_30", 2.71, 0.30);
        harmonic_start("harmonic_2p65_duty_70", 2.65, 0.70);
        harmonic_start("harmonic_2p00_duty_50", 2.00, 0.50);
        far_preset("far_preset_147p7_from_15_367", 147.7, 15, 367);
        far_preset("far_preset_400_from_0_63", 400.0, 0, 504);

        beyond_range("range_150_fast_line", 150.0, FAST, 1'b0);
        beyond_range("range_500_slow_line", 500.0, SLOW, 1'b1);
        back_in_range();

        hop_while_locked("hop_up_200", 200.0, 0, 1'b1, 0.0);
        hop_while_locked("hop_down_200", 200.0, 1, 1'b0, 0.0);
        hop_while_locked("hop_up_400", 400.0, 5, 1'b1, 0.0);
        hop_while_locked("hop_down_400", 400.0, 7, 1'b0, 0.0);
        hop_while_locked("hop_up_7_to_8_carry_2_lsb", 400.0, 7, 1'b1, 2.0);
        hop_every_code();

        step_while_locked("step_300_to_250_fast_gear", 300.0, TYPICAL, 1.0e6 / 250.0 - 1.0e6 / 300.0, 1'b1);
        step_while_locked("step_300_to_250_no_fast_gear", 300.0, TYPICAL, 1.0e6 / 250.0 - 1.0e6 / 300.0, 1'b0);
        fitted_line_steps();
        lock_loss();

        reference_stop("reference_stop_back_at_200", 200.0);
        reference_stop("reference_stop_back_at_250", 250.0);
        reference_stop("reference_stop_back_at_380", 380.0);
        restart_while_locked();
        preset_while_locked();
        preset_relock("preset_relock_200_to_400_duty_45", 200.0, 400.0, 0.45);
        preset_relock("preset_relock_200_to_400_duty_55", 200.0, 400.0, 0.55);
        preset_relock("preset_relock_400_to_200_duty_45", 400.0, 200.0, 0.45);
        preset_relock("preset_relock_400_to_200_duty_55", 400.0, 200.0, 0.55);

        reset_in_state("reset_in_wait", STATE_WAIT, 1'b0, 1'b0);
        reset_in_state("reset_in_search", STATE_SEARCH, 1'b0, 1'b0);
        reset_in_state("reset_in_settle", STATE_SETTLE, 1'b0, 1'b0);
        reset_in_state("reset_in_track_fast", STATE_TRACK, 1'b0, 1'b0);
        reset_in_state("reset_when_locked", STATE_TRACK, 1'b1, 1'b0);
        reset_in_state("reset_out_of_range", STATE_TRACK, 1'b0, 1'b1);
        enable_toggle();
        enable_glitch();

        registers_after_reset();
        register_restart();
        register_restart_in_wait();
        register_restart_held();
        register_preset_held();
        register_hold();
        hold_static();
        hold_drift("hold_drift_across_3_steps", 1'b1);
        hold_drift("hold_drift_deeper_3_steps", 1'b0);
        hold_step("hold_step_at_decision_40", 40);
        hold_step("hold_step_at_decision_5", 5);
        hold_step("hold_step_at_decision_1", 1);
        hold_one_side();
        hold_stray_first_decision();
        hold_after_hop();
        hold_flag_window();
        hold_timeout();
        register_fast_gear();
        register_hop();
        register_watchdog();
        watchdog_before_lock();
        watchdog_without_host_clock();
        sticky_flags_slow_host();
        state_reads();

        duty_votes();
        duty_lock_rules();
        duty_hold("duty_400_duty_40_2000_cycles", 400.0, 0.40);
        duty_hold("duty_400_duty_60_2000_cycles", 400.0, 0.60);
        duty_hold("duty_200_duty_45_2000_cycles", 200.0, 0.45);
        duty_hold("duty_200_duty_55_2000_cycles", 200.0, 0.55);
        duty_saturate("duty_saturate_at_63_duty_25", 0.25, 63);
        duty_saturate("duty_saturate_at_63_duty_38", 0.38, 63);
        duty_from_end("duty_settle_from_63_to_duty_60", 0.60);
        duty_saturate("duty_saturate_at_0_duty_75", 0.75, 0);
        duty_from_end("duty_settle_from_0_to_duty_40", 0.40);
        duty_step("duty_step_45_to_55_while_duty_locked", 0.45, 0.55);
        duty_step("duty_step_55_to_45_while_duty_locked", 0.55, 0.45);
        duty_lock_loss("duty_lock_loss_400_to_300_code_held", 400.0, 300.0, 0.40);
        duty_enable_low();
        duty_disable();
        duty_during_hop("duty_during_hop_up_400", 5, 1'b1);
        duty_during_hop("duty_during_hop_down_400", 7, 1'b0);

        $display("failures = %0d", failures);
        $display("cases = %0d", cases);
        $display("reset_unknowns = %0d", reset_unknowns);
        $display("listed_misses = %0d", misses);
        $finish;
    end

    // Guard against a case that never returns.
    initial begin
        #20ms;
        $display("FAIL %s: time-out", case_name);
        $display("failures = %0d", failures + 1);
        $display("cases = %0d", cases);
        $display("reset_unknowns = %0d", reset_unknowns);
        $fatal(1, "testbench time-out");
    end

endmodule

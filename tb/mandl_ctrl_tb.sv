// Self-checking testbench of mandl_ctrl and mandl_regs around a behavioural delay line.

`timescale 1ns / 1ps

module mandl_ctrl_tb;

    // LINE PLAN
    localparam real D0_NS = 0.1;                // part of the delay that does not scale
    localparam real K_FC = 216.0;
    localparam real I0_UA = 28.0;
    localparam real FINE_UA = 0.35;
    localparam real COARSE_UA = 28.0 * FINE_UA;
    localparam real META_NS = 0.005;            // a sample this close to an edge is random
    localparam real LOCK_LIMIT_US = 10.0;

    // Line speed as a factor on K. FAST puts code 0 at 5.5 ns and SLOW puts the top
    // code at 2.29 ns, so 150 MHz and 500 MHz fall outside their ranges.
    localparam real TYPICAL = 1.0;
    localparam real FAST = 0.7;
    localparam real SLOW = 2.0;

    // STIMULUS
    logic       clk = 1'b0;
    logic       rst_n = 1'b1;
    logic       en = 1'b1;
    logic       dec;
    logic [8:1] samp;
    logic       preset_load = 1'b0;
    logic [3:0] preset_coarse = 4'd0;
    logic [8:0] preset_count = 9'd0;
    logic [3:0] coarse;
    logic [5:0] fine;
    logic [63:1] unit;
    logic       locked, lost, out_of_range;

    logic        hclk = 1'b0;
    logic [2:0]  addr = 3'd0;
    logic [15:0] wdata = 16'd0;
    logic        we = 1'b0;
    logic [15:0] rdata;
    logic        restart, restart_preset, hold, fast_enable, hop_load, lost_clear;
    logic [3:0]  restart_coarse;
    logic [8:0]  restart_count, hop_value, count;
    logic        under_seen, over_seen;
    logic [1:0]  state_code;
    logic        locked_status, lost_status, no_clock;

    real period_ns = 2.5;                       // reference period
    real duty = 0.5;
    real speed = TYPICAL;
    bit  extra_latency = 1'b0;                  // one more retime stage
    bit  directed = 1'b0;                       // stimulus from a directed case, not the line
    bit  clock_running = 1'b0;
    int  seed = 20240611;

    localparam logic [1:0] STATE_WAIT = 2'd0;
    localparam logic [1:0] STATE_SEARCH = 2'd1;
    localparam logic [1:0] STATE_SETTLE = 2'd2;
    localparam logic [1:0] STATE_TRACK = 2'd3;

    // The behavioural line keeps the ratio Ic = 28 If, so both blocks take the HOP that matches it
    mandl_ctrl #(.HOP(8 * 28)) dut (.*);
    mandl_regs #(.HOP(8 * 28)) regs (.*);

    initial begin
        wait (clock_running);
        forever #(2.0 * period_ns) if (clock_running) clk = ~clk;
    end

    // The host clock is kept off any ratio of the loop clock.
    always #4.85 hclk = ~hclk;

    // SCOREBOARD
    int    failures = 0;
    int    cases = 0;
    int    reset_unknowns = 0;
    int    case_failures;
    string case_name;
    int    cycle = 0;
    int    searches = 0;
    bit    unknown_check = 1'b0;

    task automatic check(input bit ok, input string what);
        if (!ok) begin
            failures++;
            case_failures++;
            $display("FAIL %s: %s (cycle %0d, %0t)", case_name, what, cycle, $time);
        end
    endtask

    task automatic begin_case(input string name);
        case_name = name;
        case_failures = 0;
        cases++;
    endtask

    task automatic end_case(input string note);
        $display("case %-26s %s  %s", case_name, case_failures == 0 ? "passed" : "FAILED", note);
    endtask

    // LINE MODEL
    function automatic real line_delay(input logic [3:0] c, input logic [5:0] f);
        line_delay = D0_NS + speed * K_FC / (I0_UA + COARSE_UA * c + FINE_UA * f);
    endfunction

    // A reader k eighths down the line samples the reference k*D/8 before the
    // p0 edge, and the reference is high for the first duty*T of each period.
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

    logic       fresh_dec, held_dec;
    logic [8:1] fresh_samp, held_samp;

    always @(posedge clk) begin
        real delay_ns;
        delay_ns = line_delay(coarse, fine);
        fresh_dec = tap(delay_ns, 8);
        for (int k = 1; k <= 8; k++) fresh_samp[k] = tap(delay_ns, k);
        if (!directed) begin
            dec <= #0.1 extra_latency ? held_dec : fresh_dec;
            samp <= #0.1 extra_latency ? held_samp : fresh_samp;
        end
        held_dec <= fresh_dec;
        held_samp <= fresh_samp;
    end

    // MONITORS
    logic [3:0] last_coarse;
    logic [8:0] last_count;
    logic [1:0] last_state;

    bit tie_seen = 1'b0;

    always @(posedge clk) begin
        cycle++;
        if (dut.reset_n && dut.state == STATE_SEARCH && dut.search_bit == 2'd0 && dut.timer == 5'd7)
            if (int'(dut.votes) + int'(dut.long_decision) == 2) tie_seen = 1'b1;
        if (dut.reset_n && ((dut.state_next == STATE_SEARCH && dut.state != STATE_SEARCH) || dut.start_search))
            if (dut.en_sync) searches++;

        // no counter wrap while tracking
        if (dut.reset_n && last_state == STATE_TRACK && dut.state == STATE_TRACK) begin
            if (dut.coarse == last_coarse) begin
                if (int'(dut.count) > int'(last_count) + 8 || int'(last_count) > int'(dut.count) + 8) begin
                    check(0, $sformatf("counter jumped from %0d to %0d", last_count, dut.count));
                end
            end else if (int'(dut.coarse) != int'(last_coarse) + 1 && int'(dut.coarse) + 1 != int'(last_coarse)) begin
                check(0, "coarse moved by more than one band");
            end
        end
        // unit must decode the counter that is already in place
        #0.01;
        for (int k = 1; k <= 63; k++)
            if (dut.reset_n && unit[k] !== (int'(fine) >= k)) begin
                check(0, $sformatf("unit %0d is %b at fine %0d", k, unit[k], fine));
                break;
            end
        last_coarse = dut.coarse;
        last_count = dut.count;
        last_state = dut.state;
    end

    // TRACKING REFERENCE
    // An independent model of one tracking step, fed with the DUT's code before
    // the edge and with its own decode, gear and lock history.
    int expected_hop = 8 * 28;                  // follows the HOP register
    bit expected_fast = 1'b1;                   // follows CTRL.fast

    bit ref_on = 1'b0;
    bit ref_valid, ref_last, ref_fast, ref_locked;
    int ref_run, ref_reversals;

    always @(posedge clk) begin
        bit under, over, long_decision, reversal, fast_before;
        int step, next_count, band;
        if (!dut.reset_n || !dut.en_sync || dut.state != STATE_TRACK) begin
            ref_on = 1'b0;
        end else if (hold) begin
            #0.05;
            check(dut.state == STATE_TRACK && {coarse, fine} == {last_coarse, last_count[8:3]},
                  "code moved while held");
        end else begin
            if (!ref_on) begin
                ref_on = 1'b1;
                ref_valid = 1'b0;
                ref_fast = expected_fast;
                ref_run = 0;
                ref_reversals = 0;
                ref_locked = 1'b0;
            end

            under = (samp == 8'd0);
            over = samp[1];
            for (int k = 1; k <= 6; k++) if (samp[k] && !samp[k + 1]) over = 1'b1;
            long_decision = over || (!under && !dec);
            reversal = ref_valid && (long_decision != ref_last);
            step = (ref_fast && !reversal) ? 8 : 1;

            next_count = dut.count;
            band = dut.coarse;
            if (long_decision) begin
                next_count += step;
                if (next_count > 511) begin
                    if (band < 15) begin band++; next_count -= expected_hop; end
                    else next_count = 511;
                end
            end else begin
                next_count -= step;
                if (next_count < 0) begin
                    if (band > 0) begin band--; next_count += expected_hop; end
                    else next_count = 0;
                end
            end

            ref_run = (!ref_valid || reversal) ? 1 : (ref_run < 32 ? ref_run + 1 : 32);
            fast_before = ref_fast;
            ref_fast = expected_fast && !reversal && (ref_fast || ref_run == 32);
            ref_valid = 1'b1;
            ref_last = long_decision;
            if (under || over || ref_fast) ref_reversals = 0;
            else if (reversal && !fast_before && ref_reversals < 8) ref_reversals++;
            if (under || over || ref_fast) ref_locked = 1'b0;
            else if (ref_reversals == 8) ref_locked = 1'b1;

            #0.05;
            if (dut.state == STATE_TRACK) begin
                if (dut.out_of_range) ref_locked = 1'b0;
                if (dut.count != next_count || dut.coarse != band || locked != ref_locked) begin
                    check(0, $sformatf("tracking step gave %0d/%0d locked %b, reference %0d/%0d locked %b",
                                       dut.coarse, dut.count, locked, band, next_count, ref_locked));
                end
            end
        end
    end

    // Output bits are checked on both clock edges and one step after every reset edge.
    task automatic count_unknowns();
        if (unknown_check && ((^{coarse, fine, locked, lost, out_of_range, rdata, locked_status,
                                  lost_status, no_clock}) === 1'bx)) begin
            reset_unknowns++;
            $display("FAIL %s: unknown output %b %b %b%b%b %h %b%b%b at %0t", case_name, coarse, fine,
                     locked, lost, out_of_range, rdata, locked_status, lost_status, no_clock, $time);
        end
    endtask

    always @(clk) #0.05 count_unknowns();
    always @(hclk) #0.05 count_unknowns();
    always @(rst_n) #0.01 count_unknowns();

    // HELPERS
    task automatic cycles(input int n);
        repeat (n) @(posedge clk);
    endtask

    // Reset is asserted and released a quarter period away from the clock edges.
    task automatic pulse_reset();
        @(posedge clk);
        #(period_ns);
        rst_n = 1'b0;
        #0.5;
        check(coarse == 4'd8 && fine == 6'd32 && !locked && !lost && !out_of_range,
              "reset code not applied asynchronously");
        cycles(3);
        #(period_ns);
        rst_n = 1'b1;
    endtask

    task automatic set_line(input real freq_mhz, input real line_speed);
        period_ns = 1000.0 / freq_mhz;
        speed = line_speed;
    endtask

    // Counts cycles until locked, and fails past the lock-time limit.
    task automatic wait_lock(output int taken);
        int limit;
        limit = int'(LOCK_LIMIT_US * 1000.0 / (4.0 * period_ns));
        taken = 0;
        while (!locked && taken < limit) begin
            @(posedge clk);
            taken++;
        end
        check(locked, $sformatf("no lock within %0d cycles", limit));
    endtask

    // Holds lock for n cycles and checks the line delay against the period.
    task automatic hold_lock(input int n, output real worst_ps);
        real step_ns, error_ns;
        int  drops;
        worst_ps = 0.0;
        drops = 0;
        for (int i = 0; i < n; i++) begin
            @(negedge clk);
            if (!locked) drops++;
            step_ns = line_delay(coarse, (fine == 0) ? 6'd0 : fine - 6'd1) - line_delay(coarse, fine);
            error_ns = line_delay(coarse, fine) - period_ns;
            if (error_ns < 0) error_ns = -error_ns;
            if (1000.0 * error_ns > worst_ps) worst_ps = 1000.0 * error_ns;
            check(error_ns <= 2.0 * step_ns + 0.010 || !locked, "locked with the delay off the period");
        end
        check(drops == 0, $sformatf("lock fell in %0d of %0d cycles", drops, n));
        check(!lost, "lost set while holding lock");
        check(!out_of_range, "out_of_range set at a lock");
    endtask

    // Lock code as fine units above coarse 0, fine 0.
    function automatic int code_units(input logic [3:0] c, input logic [5:0] f);
        return 28 * c + f;
    endfunction

    // CASES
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
                           taken, taken * 4.0 * period_ns / 1000.0, coarse, fine, worst_ps));
        extra_latency = 1'b0;
    endtask

    task automatic preset_start(input string name, input real freq_mhz, input int offset_steps,
                                input bit on_boundary, input bit latency_two);
        int  taken, first_search, units, c, f;
        real worst_ps;
        logic [3:0] lock_coarse;
        logic [5:0] lock_fine;

        // lock code from a search first
        set_line(freq_mhz, TYPICAL);
        extra_latency = latency_two;
        pulse_reset();
        wait (locked);
        lock_coarse = coarse;
        lock_fine = fine;

        begin_case(name);
        units = code_units(lock_coarse, lock_fine) + offset_steps;
        c = lock_coarse;
        f = units - 28 * c;
        if (f < 0) begin c--; f += 28; end
        if (f > 63) begin c++; f -= 28; end
        preset_coarse = 4'(c);
        preset_count = 9'(8 * f + (on_boundary ? 0 : 4));
        preset_load = 1'b1;
        pulse_reset();
        first_search = searches;
        wait_lock(taken);
        check(searches == first_search, "a search ran although the preset was loaded");
        hold_lock(3000, worst_ps);
        preset_load = 1'b0;
        end_case($sformatf("from %0d/%0d to %0d/%0d, lock after %0d cycles, worst delay error %.1f ps",
                           c, f, coarse, fine, taken, worst_ps));
        extra_latency = 1'b0;
    endtask

    // A reference set so that the bit-0 trial sits on the period, so its
    // decisions are random and a 2-2 tie can occur.
    task automatic search_tie(input string name, input bit latency_two);
        int  taken, ties, attempts;
        real worst_ps;
        begin_case(name);
        speed = TYPICAL;
        period_ns = line_delay(4'd5, 6'd32);
        extra_latency = latency_two;
        ties = 0;
        attempts = 0;
        while (ties == 0 && attempts < 20) begin
            attempts++;
            tie_seen = 1'b0;
            pulse_reset();
            wait (dut.state == STATE_SETTLE);
            if (tie_seen) begin
                ties++;
                check(coarse == 4'd5, $sformatf("tie on bit 0 gave coarse %0d", coarse));
            end
            @(posedge clk);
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
            @(posedge clk);
            rise++;
        end
        check(out_of_range, "out_of_range did not rise");
        check(searches - first_search == 1, $sformatf("%0d searches before out_of_range", searches - first_search));
        check(high_end ? (coarse == 4'd15 && fine == 6'd63) : (coarse == 4'd0 && fine == 6'd0),
              "out_of_range away from the end");
        repeat (4096) begin
            @(posedge clk);
            check(!locked, "locked out of range");
            check(out_of_range || dut.state != STATE_TRACK, "out_of_range fell while tracking at the end");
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
        wait (out_of_range);
        cycles(100);
        set_line(400.0, SLOW);
        cycles(4);
        wait_lock(taken);
        check(!out_of_range, "out_of_range held after the reference came back");
        hold_lock(2000, worst_ps);
        end_case($sformatf("lock %0d cycles after the step, code %0d/%0d", taken, coarse, fine));
    endtask

    // Resets at a given state and checks the bias wait and a new lock after it.
    task automatic reset_in_state(input string name, input logic [1:0] state, input bit want_locked,
                                  input bit want_range);
        int taken, held;
        begin_case(name);
        if (want_range) set_line(150.0, FAST);
        else set_line(300.0, TYPICAL);
        pulse_reset();
        if (want_range) wait (out_of_range);
        else if (want_locked) wait (locked);
        else wait (dut.state == state);
        @(posedge clk);
        #(period_ns);
        rst_n = 1'b0;
        #0.5;
        check(coarse == 4'd8 && fine == 6'd32 && !locked && !lost && !out_of_range,
              "reset code not applied asynchronously");
        cycles(2);
        #(period_ns);
        rst_n = 1'b1;
        held = 0;
        while (coarse == 4'd8 && fine == 6'd32 && held < 100) begin
            @(posedge clk);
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
        set_line(300.0, TYPICAL);
        pulse_reset();
        wait (locked);
        @(posedge clk);
        #(period_ns);
        en = 1'b0;
        cycles(3);
        #0.5;
        check(coarse == 4'd8 && fine == 6'd32 && !locked, "en low did not hold the reset code");
        check(!lost, "en low set lost");
        repeat (50) begin
            @(posedge clk);
            check(coarse == 4'd8 && fine == 6'd32 && !locked, "code moved while en was low");
        end
        #(period_ns);
        en = 1'b1;
        held = 0;
        while (coarse == 4'd8 && fine == 6'd32 && held < 100) begin
            @(posedge clk);
            held++;
        end
        check(held == 2 + 32 + 8 + 1, $sformatf("reset code held for %0d cycles after en rose", held));
        wait_lock(taken);
        hold_lock(500, worst_ps);
        end_case($sformatf("reset code held %0d cycles after en rose, lock after %0d more", held, taken));
    endtask

    // Loss of lock: a step of the reference from 300 to 200 MHz while locked.
    task automatic lock_loss();
        int taken;
        begin_case("lost_on_step_300_to_200");
        set_line(300.0, TYPICAL);
        pulse_reset();
        wait (locked);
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

    // Drives the bank and detector for one D/T and reads the decode.
    task automatic decode_at(input real ratio, output bit on_edge, output logic decided_long,
                             output logic flagged);
        real delay_ns;
        delay_ns = ratio * period_ns;
        on_edge = 1'b0;
        for (int k = 1; k <= 8; k++)
            if (edge_distance_ns(delay_ns, k) < META_NS) on_edge = 1'b1;
        dec = tap(delay_ns, 8);
        for (int k = 1; k <= 8; k++) samp[k] = tap(delay_ns, k);
        #0.01;
        decided_long = dut.long_decision;
        flagged = dut.under || dut.over;
    endtask

    // Decision of the decode against the sign of D - T over the ratio and duty.
    // A wrong decision with UNDER or OVER set is seen by the restart count. A
    // wrong one without a flag must drive the line into a flagged band within
    // 0.05 T, so the loop cannot rest there. Points with a tap on an edge are
    // left out.
    localparam real SWEEP_STEP = 0.0071;

    task automatic decode_sweep();
        int  silent, open_bands, flagged_wrong, points, skipped;
        real ratio, probe;
        bit  on_edge, probe_edge, bounded;
        logic decided_long, flagged, probe_long, probe_flag;
        begin_case("decode_sweep");
        clock_running = 1'b0;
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
        duty = 0.5;
        clock_running = 1'b1;
        check(open_bands == 0, $sformatf("%0d unflagged wrong points with no flag near", open_bands));
        end_case($sformatf("%0d points (%0d on an edge left out), wrong: %0d flagged, %0d unflagged",
                           points, skipped, flagged_wrong, silent));
    endtask

    // Starts tracking where the line is a harmonic off the period at an uneven
    // duty, and checks that the loop ends locked at D = T after one search at most.
    task automatic harmonic_start(input string name, input real ratio, input real ref_duty);
        int  taken, first_search, units, c, f;
        real current_ua, worst_ps;
        begin_case(name);
        set_line(400.0, TYPICAL);
        duty = ref_duty;
        current_ua = speed * K_FC / (ratio * period_ns - D0_NS);
        units = int'((current_ua - I0_UA) / FINE_UA);
        c = units / 28;
        if (c > 15) c = 15;
        f = units - 28 * c;
        preset_coarse = 4'(c);
        preset_count = 9'(8 * f + 4);
        preset_load = 1'b1;
        pulse_reset();
        first_search = searches;
        wait_lock(taken);
        check(searches - first_search <= 1, $sformatf("%0d searches before lock", searches - first_search));
        hold_lock(2000, worst_ps);
        preset_load = 1'b0;
        duty = 0.5;
        end_case($sformatf("from %0d/%0d (D/T %.2f), search count %0d, lock after %0d cycles at %0d/%0d, worst delay error %.1f ps",
                           c, f, line_delay(4'(c), 6'(f)) / period_ns, searches - first_search, taken, coarse,
                           fine, worst_ps));
    endtask

    // DIRECTED CASES
    localparam logic [8:1] BANK_AT_LOCK = 8'b11110000;  // samp8 down to samp1
    localparam logic [8:1] BANK_OVER = 8'b00000001;
    localparam logic [8:1] BANK_UNDER = 8'b00000000;

    // Sets the retimed inputs for the next edge, a clk-to-q after this one.
    task automatic next_inputs(input logic dec_value, input logic [8:1] samp_value);
        @(posedge clk);
        #0.1;
        dec = dec_value;
        samp = samp_value;
    endtask

    task automatic edges_until_change(output int edges);
        logic [9:0] code;
        code = {coarse, fine};
        edges = 0;
        while ({coarse, fine} == code && edges < 2000) begin
            @(posedge clk);
            edges++;
        end
    endtask

    // Every trial and the settle time with one decision throughout. The reset code
    // is held for the two synchroniser cycles, the 32-cycle wait and the first
    // trial, and the loop sees the new code one edge later.
    task automatic search_timing(input string name, input logic decide_long);
        int edges;
        logic [3:0] expected;
        begin_case(name);
        set_line(400.0, TYPICAL);
        directed = 1'b1;
        @(posedge clk);
        #0.1;
        dec = !decide_long;
        samp = BANK_AT_LOCK;
        pulse_reset();
        edges_until_change(edges);
        check(edges == 2 + 32 + 8 + 1, $sformatf("reset code held for %0d edges", edges));
        expected = decide_long ? 4'd12 : 4'd4;
        check(coarse == expected && fine == 6'd32, $sformatf("second trial at %0d/%0d", coarse, fine));
        edges_until_change(edges);
        check(edges == 8, $sformatf("second trial took %0d edges", edges));
        expected = decide_long ? 4'd14 : 4'd2;
        check(coarse == expected, $sformatf("third trial at %0d", coarse));
        edges_until_change(edges);
        check(edges == 8, $sformatf("third trial took %0d edges", edges));
        expected = decide_long ? 4'd15 : 4'd1;
        check(coarse == expected, $sformatf("last trial at %0d", coarse));
        edges_until_change(edges);
        expected = decide_long ? 4'd15 : 4'd0;
        if (decide_long) begin
            check(edges == 8 + 4 + 1, $sformatf("last trial and settle took %0d edges", edges));
            check(coarse == 4'd15 && fine == 6'd33, $sformatf("first tracking step to %0d/%0d", coarse, fine));
        end else begin
            check(edges == 8, $sformatf("last trial took %0d edges", edges));
            check(coarse == 4'd0 && fine == 6'd32, $sformatf("search ended at %0d/%0d", coarse, fine));
            edges_until_change(edges);
            check(edges == 4 + 1, $sformatf("settle took %0d edges", edges));
            check(fine == 6'd31, $sformatf("first tracking step to fine %0d", fine));
        end
        repeat (5) begin
            edges_until_change(edges);
            check(edges == 1, "tracking did not start in the fast gear");
        end
        directed = 1'b0;
        end_case($sformatf("trials of 8 edges, settle of 4, tracking in the fast gear at %0d/%0d", coarse, fine));
    endtask

    // Decisions in the four wait cycles of a trial must not count, and two
    // "long" votes of four keep the bit.
    task automatic search_votes();
        logic [3:0] votes_long [4];
        begin_case("search_votes");
        set_line(400.0, TYPICAL);
        directed = 1'b1;
        votes_long = '{4'b0011, 4'b0001, 4'b0111, 4'b1000};  // bits 3 to 0, vote 0 on the right
        @(posedge clk);
        #0.1;
        dec = 1'b0;
        samp = BANK_AT_LOCK;
        pulse_reset();
        while (!(dut.state == STATE_SETTLE || dut.state == STATE_TRACK)) begin
            @(posedge clk);
            #0.1;
            if (dut.state == STATE_SEARCH && dut.timer >= 5'd4)
                dec = !votes_long[3 - dut.search_bit][dut.timer - 5'd4];
            else
                dec = (dut.state == STATE_SEARCH);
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
        set_line(400.0, TYPICAL);
        directed = 1'b1;
        preset_load = 1'b1;

        // OVER throughout, no reversal
        @(posedge clk);
        #0.1;
        preset_coarse = 4'd5;
        preset_count = 9'd100;
        dec = 1'b0;
        samp = BANK_OVER;
        pulse_reset();
        wait (dut.state == STATE_TRACK);
        first_search = searches;
        repeat (40) next_inputs(1'b0, BANK_OVER);
        check(searches == first_search, "restart before any reversal");
        next_inputs(1'b1, BANK_AT_LOCK);
        repeat (12) next_inputs(1'b0, BANK_OVER);
        check(searches == first_search + 1, "no restart on OVER after a reversal");

        // OVER every other cycle with reversals, at coarse 15 and at coarse 5
        for (int band = 15; band >= 5; band -= 10) begin
            preset_coarse = 4'(band);
            preset_count = 9'd256;
            pulse_reset();
            wait (dut.state == STATE_TRACK);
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
            preset_coarse = 4'(band);
            preset_count = 9'd256;
            dec = 1'b0;
            samp = BANK_AT_LOCK;
            pulse_reset();
            wait (dut.state == STATE_TRACK);
            first_search = searches;
            repeat (60) begin
                next_inputs(1'b1, BANK_UNDER);
                next_inputs(1'b0, BANK_AT_LOCK);
            end
            if (band == 0) check(searches == first_search, "UNDER at coarse 0 restarted the search");
            else check(searches > first_search, "UNDER at coarse 5 did not restart the search");
        end

        preset_load = 1'b0;
        directed = 1'b0;
        end_case("no restart before a reversal, ends left out");
    endtask

    // REGISTER CASES
    localparam logic [2:0] CTRL = 3'd0;
    localparam logic [2:0] PRESET = 3'd1;
    localparam logic [2:0] STATUS = 3'd2;
    localparam logic [2:0] CODE = 3'd3;
    localparam logic [2:0] HOP_REG = 3'd4;
    localparam logic [2:0] WATCHDOG_REG = 3'd5;

    localparam logic [15:0] CTRL_RESTART = 16'h0001;
    localparam logic [15:0] CTRL_HOLD = 16'h0002;
    localparam logic [15:0] CTRL_PRESET = 16'h0004;
    localparam logic [15:0] CTRL_FAST = 16'h0008;

    task automatic write_reg(input logic [2:0] where, input logic [15:0] value);
        @(negedge hclk);
        addr = where;
        wdata = value;
        we = 1'b1;
        @(negedge hclk);
        we = 1'b0;
    endtask

    task automatic read_reg(input logic [2:0] where, output logic [15:0] value);
        @(negedge hclk);
        addr = where;
        #1;
        value = rdata;
    endtask

    // Waits for the loop side to take a register write.
    task automatic let_cross();
        cycles(6);
    endtask

    task automatic registers_after_reset();
        logic [15:0] value;
        begin_case("registers_after_reset");
        set_line(300.0, TYPICAL);
        pulse_reset();
        repeat (4) @(posedge hclk);
        read_reg(CTRL, value);
        check(value == CTRL_FAST, $sformatf("CTRL reads %h", value));
        read_reg(PRESET, value);
        check(value == {3'b000, 4'd8, 9'd256}, $sformatf("PRESET reads %h", value));
        read_reg(HOP_REG, value);
        check(value == 16'd224, $sformatf("HOP reads %0d", value));
        read_reg(WATCHDOG_REG, value);
        check(value == 16'd64, $sformatf("WATCHDOG reads %0d", value));
        read_reg(STATUS, value);
        check(value[5:0] == 6'd0, $sformatf("STATUS reads %h", value));
        read_reg(CODE, value);
        check(value[15], "CODE not ready after reset");
        wait (locked);
        repeat (4) @(posedge hclk);
        read_reg(STATUS, value);
        check(value[0] && !value[1] && value[7:6] == STATE_TRACK, $sformatf("STATUS at lock reads %h", value));
        end_case("reset values and STATUS at lock");
    endtask

    task automatic register_restart();
        logic [15:0] value;
        int first_search, taken;
        begin_case("register_restart");
        set_line(300.0, TYPICAL);
        pulse_reset();
        wait (locked);
        first_search = searches;
        write_reg(CTRL, CTRL_FAST | CTRL_RESTART);
        let_cross();
        check(searches == first_search + 1, "CTRL.restart started no search");
        wait_lock(taken);
        read_reg(STATUS, value);
        check(!value[1] && !lost, "a commanded restart set lost");
        end_case($sformatf("new search on CTRL.restart, lock after %0d cycles", taken));
    endtask

    task automatic register_preset();
        logic [15:0] value;
        int first_search, taken, f;
        logic [3:0] lock_coarse;
        logic [5:0] lock_fine;
        begin_case("register_preset");
        set_line(400.0, TYPICAL);
        pulse_reset();
        wait (locked);
        lock_coarse = coarse;
        lock_fine = fine;
        f = (lock_fine >= 24) ? lock_fine - 24 : lock_fine + 24;
        first_search = searches;
        write_reg(PRESET, {3'b000, lock_coarse, 9'(8 * f + 4)});
        write_reg(CTRL, CTRL_FAST | CTRL_PRESET | CTRL_RESTART);
        let_cross();
        check(coarse == lock_coarse && fine == 6'(f), $sformatf("restart loaded %0d/%0d", coarse, fine));
        wait_lock(taken);
        check(searches == first_search, "a search ran on a restart with CTRL.preset");
        check(coarse == lock_coarse && (fine == lock_fine || fine + 6'd1 == lock_fine || fine == lock_fine + 6'd1),
              $sformatf("lock at %0d/%0d after the preset, %0d/%0d before", coarse, fine, lock_coarse, lock_fine));
        write_reg(CTRL, CTRL_FAST);
        end_case($sformatf("from %0d/%0d to %0d/%0d in %0d cycles", lock_coarse, f, coarse, fine, taken));
    endtask

    task automatic register_hold();
        logic [15:0] value;
        logic [9:0]  held_code;
        int taken;
        begin_case("register_hold");
        set_line(300.0, TYPICAL);
        pulse_reset();
        wait (locked);
        write_reg(CTRL, CTRL_FAST | CTRL_HOLD);
        let_cross();
        held_code = {coarse, fine};
        set_line(250.0, TYPICAL);
        repeat (200) begin
            @(posedge clk);
            check({coarse, fine} == held_code, "code moved while held");
        end

        // code snapshot while nothing moves
        write_reg(CODE, 16'd0);
        value = 16'd0;
        while (!value[15]) read_reg(CODE, value);
        check(value[12:0] == {coarse, dut.count}, $sformatf("CODE reads %h, the loop holds %0d/%0d",
                                                            value, coarse, dut.count));

        write_reg(CTRL, CTRL_FAST);
        taken = 0;
        while (locked && taken < 200) begin
            @(posedge clk);
            taken++;
        end
        check(!locked, "lock held at 250 MHz after the hold");
        wait_lock(taken);
        repeat (4) @(posedge hclk);
        read_reg(STATUS, value);
        check(value[1] && lost_status && lost, "lost not set after the lock fell");
        write_reg(STATUS, 16'h0002);
        let_cross();
        repeat (4) @(posedge hclk);
        read_reg(STATUS, value);
        check(!value[1] && !lost_status && !lost, "writing 1 did not clear STATUS.lost");
        end_case($sformatf("code held 200 cycles, snapshot read, relock at 250 MHz after %0d cycles", taken));
    endtask

    task automatic register_fast_gear();
        int taken, fast_cycles;
        begin_case("register_fast_gear_off");
        set_line(300.0, TYPICAL);
        pulse_reset();
        repeat (4) @(posedge hclk);
        write_reg(CTRL, 16'd0);
        let_cross();
        expected_fast = 1'b0;
        write_reg(CTRL, CTRL_RESTART);
        let_cross();
        fast_cycles = 0;
        taken = 0;
        while (!locked && taken < 2000) begin
            @(posedge clk);
            taken++;
            if (dut.state == STATE_TRACK && dut.fast) fast_cycles++;
        end
        check(locked, "no lock without the fast gear");
        check(fast_cycles == 0, $sformatf("fast gear used for %0d cycles with CTRL.fast clear", fast_cycles));
        write_reg(CTRL, CTRL_FAST);
        let_cross();
        expected_fast = 1'b1;
        end_case($sformatf("lock after %0d cycles at gear 1 only", taken));
    endtask

    task automatic register_hop();
        logic [15:0] value;
        int taken;
        begin_case("register_hop");
        read_reg(HOP_REG, value);
        write_reg(HOP_REG, 16'd3);
        read_reg(HOP_REG, value);
        check(value == 16'd9, $sformatf("HOP of 3 reads %0d", value));
        write_reg(HOP_REG, 16'd600);
        read_reg(HOP_REG, value);
        check(value == 16'd502, $sformatf("HOP of 600 reads %0d", value));

        // a lock that needs hops, with 200 counts a hop
        set_line(300.0, TYPICAL);
        pulse_reset();
        repeat (4) @(posedge hclk);
        write_reg(HOP_REG, 16'd200);
        let_cross();
        check(dut.hop == 9'd200, "the loop did not take the new HOP");
        expected_hop = 200;
        set_line(220.0, TYPICAL);
        wait_lock(taken);
        write_reg(HOP_REG, 16'd224);
        let_cross();
        expected_hop = 224;
        end_case($sformatf("HOP clamped to 9 and 502, lock with 200 counts a hop after %0d cycles", taken));
    endtask

    task automatic register_watchdog();
        logic [15:0] value;
        int silent;
        begin_case("register_watchdog");
        set_line(300.0, TYPICAL);
        pulse_reset();
        wait (locked);
        repeat (10) @(posedge hclk);
        check(!no_clock && locked_status, "no_clock set while clk runs");
        clock_running = 1'b0;
        silent = 0;
        while (!no_clock && silent < 200) begin
            @(posedge hclk);
            silent++;
        end
        check(no_clock && silent >= 60 && silent <= 72, $sformatf("no_clock after %0d hclk cycles", silent));
        @(posedge hclk);
        #1;
        check(!locked_status && lost_status, "the watchdog did not clear locked and set lost");
        read_reg(STATUS, value);
        check(value[5] && !value[0], $sformatf("STATUS reads %h without a clock", value));
        clock_running = 1'b1;
        repeat (20) @(posedge hclk);
        check(!no_clock, "no_clock stayed set after clk came back");
        write_reg(STATUS, 16'h0002);
        let_cross();
        repeat (4) @(posedge hclk);
        check(!lost_status && locked_status, "STATUS after clk came back and lost was cleared");
        end_case($sformatf("no_clock %0d hclk cycles after clk stopped", silent));
    endtask

    // RUN
    initial begin
        case_name = "power_up";
        dec = 1'bx;
        samp = 'x;

        // Reset without a clock must give known outputs.
        #1 rst_n = 1'b0;
        unknown_check = 1'b1;
        #1;
        begin_case("power_up_reset");
        check((^{coarse, fine, locked, lost, out_of_range}) !== 1'bx, "unknown output in reset without a clock");
        check(coarse == 4'd8 && fine == 6'd32, "reset code is not coarse 8, counter 256");
        clock_running = 1'b1;
        cycles(4);
        #(period_ns);
        rst_n = 1'b1;
        cycles(100);
        end_case("outputs known from reset on");

        decode_sweep();

        search_timing("search_timing_long", 1'b1);
        search_timing("search_timing_short", 1'b0);
        search_votes();
        restart_rules();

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

        beyond_range("range_150_fast_line", 150.0, FAST, 1'b0);
        beyond_range("range_500_slow_line", 500.0, SLOW, 1'b1);
        back_in_range();

        reset_in_state("reset_in_wait", STATE_WAIT, 1'b0, 1'b0);
        reset_in_state("reset_in_search", STATE_SEARCH, 1'b0, 1'b0);
        reset_in_state("reset_in_settle", STATE_SETTLE, 1'b0, 1'b0);
        reset_in_state("reset_in_track_fast", STATE_TRACK, 1'b0, 1'b0);
        reset_in_state("reset_when_locked", STATE_TRACK, 1'b1, 1'b0);
        reset_in_state("reset_out_of_range", STATE_TRACK, 1'b0, 1'b1);
        enable_toggle();
        lock_loss();

        registers_after_reset();
        register_restart();
        register_preset();
        register_hold();
        register_fast_gear();
        register_hop();
        register_watchdog();

        $display("failures = %0d", failures);
        $display("cases = %0d", cases);
        $display("reset_unknowns = %0d", reset_unknowns);
        $finish;
    end

    // Guard against a case that never returns.
    initial begin
        #5ms;
        $display("FAIL %s: time-out", case_name);
        $display("failures = %0d", failures + 1);
        $display("cases = %0d", cases);
        $display("reset_unknowns = %0d", reset_unknowns);
        $fatal(1, "testbench time-out");
    end

endmodule

// Lock and relock cases of the real logic around the real-number model of the analog blocks.

`timescale 1ns / 1fs

module mandl_model_top;

    localparam real LIMIT_US = 20.0;  // a case that has not locked by then prints this
    localparam real HOST_PERIOD_NS = 20.0;
    localparam int  STEP_GRACE = 19;  // clk_logic cycles that a run of 16 takes to drop lock after a step
    localparam int  DWELL = 1024;     // clk_logic cycles held at each lock of the sweep

    // PINS
    logic        ref_in = 1'b0;
    logic        en = 1'b0;
    logic        rst_n;                  // unknown until the first case asserts it, so reset is an edge
    logic        hclk = 1'b0;
    logic [2:0]  addr = 3'd0;
    logic [15:0] wdata = 16'd0;
    logic        we = 1'b0;
    logic        clk_logic, dec, high;
    logic [8:1]  samp;
    logic [3:0]  coarse;
    logic [63:1] unit;
    logic [5:0]  duty;
    logic        locked, lost, out_of_range, duty_locked;
    logic [15:0] rdata;

    mandl_logic logic_top (
        .clk(clk_logic), .rst_n, .en, .dec, .samp, .high, .hclk, .addr, .wdata, .we,
        .coarse, .unit, .duty, .duty_locked, .locked, .lost, .out_of_range, .rdata
    );

    mandl_analog analog (.ref_in, .en, .coarse, .unit, .duty, .clk_logic, .dec, .samp, .high);

    // REFERENCE AND HOST CLOCK
    real period_ns = 5.0;
    real duty_cycle = 0.5;
    bit  running = 1'b0;

    always begin
        wait (running);
        ref_in = 1'b1;
        #(period_ns * duty_cycle);
        ref_in = 1'b0;
        #(period_ns * (1.0 - duty_cycle));
    end

    always #(HOST_PERIOD_NS / 2.0) hclk = ~hclk;

    // The locked-error check follows the locked pin, except for the cycles after a frequency step
    // that the lock rule needs to see it.
    bit stepping = 1'b0;

    always @(locked or stepping) analog.locked_flag = locked && !stepping;
    always @(duty_locked or stepping) analog.duty_locked_flag = duty_locked && !stepping;

    // CASES
    task automatic power_up(input real frequency_mhz);
        en = 1'b0;
        rst_n = 1'b0;
        running = 1'b0;
        period_ns = 1.0e3 / frequency_mhz;
        #(100.0);
        running = 1'b1;
        #(10.0 * period_ns);
    endtask

    // Reset and en are released together, so the figure includes the bias start and the bias wait.
    task automatic lock_from_reset(input real frequency_mhz, output real lock_us);
        real start;
        int  limit;
        power_up(frequency_mhz);
        @(negedge ref_in);
        rst_n = 1'b1;
        en = 1'b1;
        start = $realtime;
        limit = $rtoi($ceil(LIMIT_US * 1.0e3 / period_ns));
        lock_us = LIMIT_US;
        repeat (limit) begin
            @(posedge ref_in);
            if (locked === 1'b1) begin
                lock_us = ($realtime - start) * 1.0e-3;
                break;
            end
        end
    endtask

    // The step lands at a reference edge. Relock is the first rise of locked after it has fallen.
    task automatic relock(input real from_mhz, input real to_mhz, output real relock_us);
        real start, before_us;
        int  limit;
        bit  fallen;
        lock_from_reset(from_mhz, before_us);
        relock_us = LIMIT_US;
        if (before_us >= LIMIT_US) begin
            $display("no lock at %0.0f MHz before the step", from_mhz);
            return;
        end
        repeat (64) @(posedge ref_in);
        @(negedge ref_in);
        stepping = 1'b1;
        period_ns = 1.0e3 / to_mhz;
        start = $realtime;
        fork
            begin
                repeat (STEP_GRACE) @(posedge clk_logic);
                stepping = 1'b0;
            end
        join_none
        fallen = 1'b0;
        limit = $rtoi($ceil(LIMIT_US * 1.0e3 / period_ns));
        repeat (limit) begin
            @(posedge ref_in);
            if (locked !== 1'b1) fallen = 1'b1;
            if (fallen && locked === 1'b1) begin
                relock_us = ($realtime - start) * 1.0e-3;
                break;
            end
        end
    endtask

    // HOP CASE
    // At each end of every band the reference is set where the line locks four fine LSB of the next
    // band past the end, and the logic is preset three codes short of it, so tracking crosses the end
    // once. A hop is a coarse step of one that leaves fine 63 going up or fine 0 going down, which
    // neither the search (fine 32) nor these presets make. Each hop must move the DAC current by at
    // most one fine LSB, the smaller of the two bands' on the fitted constants.
    localparam int HOP_WAIT = 256;   // clk_logic cycles from reset for a case to hop

    int         hops_checked = 0;
    int         hop_failures = 0;
    real        hop_worst_lsb = 0.0;
    bit         hop_watch = 1'b0;
    bit         hop_seen;
    logic [3:0] seen_coarse;
    logic [63:1] seen_unit;

    function automatic logic [63:1] fine_bits(input int fine);
        for (int k = 1; k <= 63; k++) fine_bits[k] = (fine >= k);
    endfunction

    always @(posedge clk_logic) begin
        #0.1;
        if (hop_watch && (^{coarse, unit}) !== 1'bx) begin
            if ((coarse == seen_coarse + 4'd1 && analog.units_on(seen_unit) == 63) ||
                (coarse == seen_coarse - 4'd1 && analog.units_on(seen_unit) == 0)) begin
                real moved, lsb;
                lsb = analog.fine_weight(coarse) < analog.fine_weight(seen_coarse) ? analog.fine_weight(coarse)
                                                                                  : analog.fine_weight(seen_coarse);
                moved = (analog.code_current(coarse, unit) - analog.code_current(seen_coarse, seen_unit)) / lsb;
                hops_checked++;
                hop_seen = 1'b1;
                if (analog.magnitude(moved) > hop_worst_lsb) hop_worst_lsb = analog.magnitude(moved);
                if (analog.magnitude(moved) > 1.0 + 1.0e-9) begin
                    hop_failures++;
                    $display("HOP ASSERTION from %0d/%0d to %0d/%0d moves the current by %0.2f fine LSB",
                             seen_coarse, analog.units_on(seen_unit), coarse, analog.units_on(unit), moved);
                end
            end
        end
        seen_coarse = coarse;
        seen_unit = unit;
    end

    task automatic write_register(input logic [2:0] where, input logic [15:0] value);
        @(negedge hclk);
        addr = where;
        wdata = value;
        we = 1'b1;
        @(negedge hclk);
        we = 1'b0;
        addr = 3'd0;
    endtask

    task automatic hop_case(input int band, input bit upward);
        int  preset_coarse, preset_fine;
        real target;
        preset_coarse = upward ? band : band + 1;
        preset_fine = upward ? 60 : 3;
        target = upward ? analog.code_current(4'(band), fine_bits(63)) + 4.0 * analog.fine_weight(4'(band + 1))
                        : analog.code_current(4'(band + 1), fine_bits(0)) - 4.0 * analog.fine_weight(4'(band));
        power_up(1.0e3 / analog.line_delay_ns(target));
        @(negedge ref_in);
        rst_n = 1'b1;
        en = 1'b1;
        repeat (4) @(posedge hclk);
        write_register(3'd1, {3'd0, 4'(preset_coarse), 9'(8 * preset_fine + 4)});  // PRESET
        write_register(3'd0, 16'b11100);                                           // CTRL: preset, fast gear, duty
        write_register(3'd0, 16'b0001);                                            // restart
        hop_seen = 1'b0;
        hop_watch = 1'b1;
        repeat (HOP_WAIT) begin
            @(posedge clk_logic);
            #0.2;
            if (hop_seen) break;
        end
        hop_watch = 1'b0;
        if (!hop_seen)
            $display("no hop %s from %0d/%0d", upward ? "up" : "down", preset_coarse, preset_fine);
    endtask

    // DUTY CASES
    // Each case locks from reset with CTRL.duty set, as it is from reset, and times the first rise of
    // duty_locked from the rise of locked. The code counts as settled only if duty_locked then holds
    // for DUTY_HOLD clk_logic cycles and the model asserts nothing from reset to the end of the hold.
    // The corrector's constants are the plan's until the dcc block is built and fitted.
    localparam int DUTY_LIMIT = 1024;  // clk_logic cycles after lock for duty_locked to rise
    localparam int DUTY_HOLD = 256;    // clk_logic cycles that it must then hold, about 40 duty decisions

    real locked_at = 0.0;
    real duty_locked_at = 0.0;

    always @(posedge locked) locked_at = $realtime;
    always @(posedge duty_locked) duty_locked_at = $realtime;

    task automatic duty_case(input real frequency_mhz, input real share, output real settle_us);
        string name;
        real   lock_us;
        int    assertions, waited;
        name = $sformatf("duty at %0.0f MHz and %0.0f%%", frequency_mhz, 100.0 * share);
        settle_us = -1.0;
        assertions = analog.assertion_failures;
        duty_cycle = share;
        lock_from_reset(frequency_mhz, lock_us);
        if (lock_us >= LIMIT_US) begin
            $display("%s: not settled, no lock within %0.0f us", name, LIMIT_US);
            return;
        end

        waited = 0;
        while (duty_locked !== 1'b1 && waited < DUTY_LIMIT) begin
            @(posedge clk_logic);
            #0.2;
            waited++;
        end
        if (duty_locked !== 1'b1) begin
            $display("%s: not settled, duty_locked low %0d clk_logic cycles after lock, code %0d", name, DUTY_LIMIT, duty);
            return;
        end

        for (int held = 0; held < DUTY_HOLD; held++) begin
            @(posedge clk_logic);
            #0.2;
            if (duty_locked !== 1'b1) begin
                $display("%s: not settled, duty_locked fell %0d clk_logic cycles after it rose", name, held + 1);
                return;
            end
        end
        if (analog.assertion_failures != assertions) begin
            $display("%s: not settled, %0d model assertions in the case", name, analog.assertion_failures - assertions);
            return;
        end
        settle_us = (duty_locked_at - locked_at) * 1.0e-3;
        $display("%s: settled %0.3f us after lock, code %0d", name, settle_us, duty);
    endtask

    // RUN
    string constants;
    real   lock_us, relock_down_us, relock_up_us;
    real   sweep_mhz;
    real   duty_mhz [4] = '{400.0, 400.0, 200.0, 200.0};
    real   duty_share [4] = '{0.40, 0.60, 0.45, 0.55};
    real   settle_us, duty_worst_us;
    bit    duty_settled;

    initial begin
        if (!$value$plusargs("constants=%s", constants)) $fatal(1, "give +constants=FILE");
        void'($value$plusargs("seed=%d", analog.seed));
        void'($value$plusargs("duty=%f", duty_cycle));
        analog.load(constants);

        lock_from_reset(200.0, lock_us);
        $display("lock_time_us = %0.3f", lock_us);

        for (int step = 0; step <= 10; step++) begin
            sweep_mhz = 200.0 + 20.0 * step;
            lock_from_reset(sweep_mhz, lock_us);
            $display("lock at %0.0f MHz after %0.3f us", sweep_mhz, lock_us);
            if (lock_us < LIMIT_US) repeat (DWELL) @(posedge clk_logic);
        end

        relock(400.0, 200.0, relock_down_us);
        $display("relock_us = %0.3f", relock_down_us);
        relock(200.0, 400.0, relock_up_us);
        $display("relock_up_us = %0.3f", relock_up_us);

        $display("locked_decisions = %0d", analog.locked_decisions);
        $display("longest_locked_run = %0d", analog.longest_locked_run);
        $display("model_assertions = %0d", analog.assertion_failures);

        for (int band = 0; band < 15; band++) begin
            hop_case(band, 1'b1);
            hop_case(band, 1'b0);
        end
        $display("hops_checked = %0d", hops_checked);
        $display("hop_worst_lsb = %0.3f", hop_worst_lsb);
        $display("hop_assertions = %0d", hop_failures);

        duty_settled = 1'b1;
        duty_worst_us = 0.0;
        for (int index = 0; index < 4; index++) begin
            duty_case(duty_mhz[index], duty_share[index], settle_us);
            if (settle_us < 0.0) duty_settled = 1'b0;
            else if (settle_us > duty_worst_us) duty_worst_us = settle_us;
        end
        if (duty_settled) $display("duty_settle_us = %0.3f", duty_worst_us);
        else              $display("duty_settle_us not given, as a case did not settle");
        $finish;
    end

endmodule

// Loop controller of the mandl DLL.

`timescale 1ns / 1ps

module mandl_ctrl #(
    parameter int HOP = 192  // 8 Ic/If with the measured Ic = 24 If; the register can change it
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       en,
    input  logic       dec,            // p8 was high at the p0 edge (line short)
    input  logic [8:1] samp,
    input  logic       preset_load,
    input  logic [3:0] preset_coarse,
    input  logic [8:0] preset_count,
    output logic [3:0] coarse,
    output logic [5:0] fine,
    output logic [63:1] unit,         // thermometer of the top six counter bits
    output logic       locked,
    output logic       lost,
    output logic       out_of_range,

    // register block, already on clk
    input  logic       restart,        // one-cycle pulse
    input  logic       restart_preset, // track from restart_coarse and restart_count
    input  logic [3:0] restart_coarse,
    input  logic [8:0] restart_count,
    input  logic       hold,
    input  logic       fast_enable,
    input  logic       hop_load,       // one-cycle pulse
    input  logic [8:0] hop_value,
    input  logic       lost_clear,     // one-cycle pulse
    output logic [8:0] count,
    output logic       under_seen,
    output logic       over_seen,
    output logic [1:0] state_code
);

    localparam int WAIT_CYCLES = 32;
    localparam int TRIAL_WAIT = 4;
    localparam int TRIAL_VOTES = 4;
    localparam int SETTLE_CYCLES = 4;
    localparam int FAST_AFTER = 32;
    localparam int FAST_STEP = 8;
    localparam int LOCK_REVERSALS = 8;
    localparam int WINDOW = 16;
    localparam int RESTART_FLAGS = 8;
    localparam int OUTWARD_CYCLES = 16;
    localparam int RANGE_RETRY = 1024;

    localparam logic [3:0] COARSE_START = 4'd8;
    localparam logic [8:0] COUNT_START = 9'd256;
    localparam logic [8:0] COUNT_TOP = 9'd511;

    // A hop moves the counter back by HOP and may not wrap it. The register
    // block clamps hop_value to the same range.
    if (HOP <= FAST_STEP || HOP >= 511 - FAST_STEP)
        $error("HOP must lie between 9 and 502 counts");

    typedef enum logic [1:0] {
        WAIT,
        SEARCH,
        SETTLE,
        TRACK
    } state_t;

    // RESET AND ENABLE SYNCHRONISERS
    logic reset_meta, reset_n;
    logic en_meta, en_sync;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) {reset_n, reset_meta} <= 2'b00;
        else        {reset_n, reset_meta} <= {reset_meta, 1'b1};

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) {en_sync, en_meta} <= 2'b00;
        else        {en_sync, en_meta} <= {en_meta, en};

    // DECISION
    logic under, over, long_decision;

    assign under = ~|samp;
    assign over = samp[1] | |(samp[6:1] & ~samp[7:2]);
    assign long_decision = over | (~under & ~dec);

    // REGISTERS
    state_t      state, state_next;
    logic [4:0]  timer, timer_next;              // bias wait, trial and settle
    logic [1:0]  search_bit, search_bit_next;
    logic [2:0]  votes, votes_next;              // long decisions in this trial
    logic [3:0]  coarse_next;
    logic [8:0]  count_next;
    logic        history_valid, history_valid_next;
    logic        last_long, last_long_next;
    logic [5:0]  run_length, run_length_next;
    logic        fast, fast_next;
    logic [3:0]  reversals, reversals_next;
    logic        locked_next, lost_next;
    logic        armed, armed_next;
    logic [WINDOW-1:0] flags, flags_next;        // UNDER or OVER in the last cycles
    logic [4:0]  outward, outward_next;
    logic        out_of_range_next;
    logic        range_high, range_high_next;
    logic [9:0]  retry, retry_next;
    logic [8:0]  hop;

    assign state_code = state;

    assign fine = count[8:3];

    // Unit k is on when the fine code is at least k.
    function automatic logic [63:1] thermometer(input logic [8:0] value);
        for (int k = 1; k <= 63; k++) thermometer[k] = (value[8:3] >= 6'(k));
    endfunction

    function automatic int ones(input logic [WINDOW-1:0] bits);
        ones = 0;
        for (int i = 0; i < WINDOW; i++) ones += bits[i];
    endfunction

    // TRACKING STEP
    logic        reversal;
    logic [3:0]  step;
    logic [9:0]  count_up;
    logic        at_top, at_bottom, pushing_out;
    logic        flag_seen;
    logic [3:0]  track_coarse;
    logic [8:0]  track_count;

    always_comb begin
        reversal = history_valid && (long_decision != last_long);
        step = (fast && !reversal) ? 4'(FAST_STEP) : 4'd1;
        count_up = {1'b0, count} + 10'(step);
        track_coarse = coarse;
        track_count = count;

        if (long_decision) begin
            if (count_up > 10'(COUNT_TOP)) begin
                if (coarse != 4'd15) begin
                    track_coarse = coarse + 4'd1;
                    track_count = 9'(count_up - 10'(hop));
                end else begin
                    track_count = COUNT_TOP;
                end
            end else begin
                track_count = 9'(count_up);
            end
        end else begin
            if (count < 9'(step)) begin
                if (coarse != 4'd0) begin
                    track_coarse = coarse - 4'd1;
                    track_count = 9'(10'(count) + 10'(hop) - 10'(step));
                end else begin
                    track_count = 9'd0;
                end
            end else begin
                track_count = count - 9'(step);
            end
        end

        at_top = (coarse == 4'd15) && (count == COUNT_TOP);
        at_bottom = (coarse == 4'd0) && (count == 9'd0);
        pushing_out = (at_top && long_decision) || (at_bottom && !long_decision);
        flag_seen = (under && coarse != 4'd0) || (over && coarse != 4'd15);
    end

    logic [WINDOW-1:0] flags_shifted;

    assign flags_shifted = {flags[WINDOW-2:0], flag_seen};

    logic frozen;

    assign frozen = hold && en_sync;

    // NEXT STATE
    logic start_search, commanded;

    always_comb begin
        state_next = state;
        timer_next = timer;
        search_bit_next = search_bit;
        votes_next = votes;
        coarse_next = coarse;
        count_next = count;
        history_valid_next = history_valid;
        last_long_next = last_long;
        run_length_next = run_length;
        fast_next = fast;
        reversals_next = reversals;
        locked_next = locked;
        lost_next = lost;
        armed_next = armed;
        flags_next = flags;
        outward_next = outward;
        out_of_range_next = out_of_range;
        range_high_next = range_high;
        retry_next = retry;
        start_search = 1'b0;
        commanded = 1'b0;

        case (state)
            // The preset also passes through the settle cycles, so that no
            // decision taken at the reset code reaches the tracking.
            WAIT: begin
                timer_next = timer + 5'd1;
                if (timer == 5'(WAIT_CYCLES - 1)) begin
                    timer_next = 5'd0;
                    if (preset_load) begin
                        coarse_next = preset_coarse;
                        count_next = preset_count;
                        state_next = SETTLE;
                    end else begin
                        state_next = SEARCH;
                    end
                end
            end

            SEARCH: begin
                timer_next = timer + 5'd1;
                if (timer >= 5'(TRIAL_WAIT))
                    votes_next = votes + 3'(long_decision);
                if (timer == 5'(TRIAL_WAIT + TRIAL_VOTES - 1)) begin
                    // A 2-2 tie keeps the bit.
                    coarse_next[search_bit] = (votes_next >= 3'd2);
                    timer_next = 5'd0;
                    votes_next = 3'd0;
                    if (search_bit == 2'd0) begin
                        state_next = SETTLE;
                    end else begin
                        search_bit_next = search_bit - 2'd1;
                        coarse_next[search_bit - 2'd1] = 1'b1;
                    end
                end
            end

            SETTLE: begin
                timer_next = timer + 5'd1;
                if (timer == 5'(SETTLE_CYCLES - 1)) begin
                    timer_next = 5'd0;
                    state_next = TRACK;
                end
            end

            TRACK: begin
                coarse_next = track_coarse;
                count_next = track_count;

                history_valid_next = 1'b1;
                last_long_next = long_decision;
                if (!history_valid || reversal)
                    run_length_next = 6'd1;
                else if (run_length < 6'(FAST_AFTER))
                    run_length_next = run_length + 6'd1;
                fast_next = fast_enable && !reversal && (fast || run_length_next == 6'(FAST_AFTER));

                // lock
                if (under || over || fast_next)
                    reversals_next = 4'd0;
                else if (reversal && !fast && reversals < 4'(LOCK_REVERSALS))
                    reversals_next = reversals + 4'd1;

                // out of range
                outward_next = pushing_out ? ((outward < 5'(OUTWARD_CYCLES)) ? outward + 5'd1 : outward) : 5'd0;
                if (!out_of_range) begin
                    if (outward_next == 5'(OUTWARD_CYCLES)) begin
                        out_of_range_next = 1'b1;
                        range_high_next = at_top;
                    end
                end else if (long_decision != range_high) begin
                    out_of_range_next = 1'b0;
                end

                if (under || over || fast_next || out_of_range_next)
                    locked_next = 1'b0;
                else if (reversals_next == 4'(LOCK_REVERSALS))
                    locked_next = 1'b1;

                // restart window
                armed_next = armed || reversal;
                if (armed_next) begin
                    flags_next = flags_shifted;
                    if (ones(flags_next) >= RESTART_FLAGS)
                        start_search = 1'b1;
                end
            end

            default: state_next = WAIT;
        endcase

        // range retry
        if (out_of_range_next && state != WAIT) begin
            retry_next = retry + 10'd1;
            if (retry == 10'(RANGE_RETRY - 1)) begin
                retry_next = 10'd0;
                start_search = 1'b1;
            end
        end else begin
            retry_next = 10'd0;
        end

        // A restart from the register block is taken outside the bias wait.
        commanded = restart && state != WAIT;
        if (commanded) begin
            if (restart_preset) begin
                state_next = SETTLE;
                timer_next = 5'd0;
                coarse_next = restart_coarse;
                count_next = restart_count;
                locked_next = 1'b0;
            end else begin
                start_search = 1'b1;
            end
        end

        if (start_search) begin
            state_next = SEARCH;
            timer_next = 5'd0;
            search_bit_next = 2'd3;
            votes_next = 3'd0;
            coarse_next = COARSE_START;
            count_next = COUNT_START;
            locked_next = 1'b0;
        end

        // tracking history is cleared outside TRACK
        if (state_next != TRACK || start_search) begin
            history_valid_next = 1'b0;
            last_long_next = 1'b0;
            run_length_next = 6'd0;
            fast_next = fast_enable;
            reversals_next = 4'd0;
            armed_next = 1'b0;
            flags_next = '0;
            outward_next = 5'd0;
        end

        // en low holds the reset code and restarts the bias wait
        if (!en_sync) begin
            state_next = WAIT;
            timer_next = 5'd0;
            search_bit_next = 2'd3;
            votes_next = 3'd0;
            coarse_next = COARSE_START;
            count_next = COUNT_START;
            locked_next = 1'b0;
            out_of_range_next = 1'b0;
            range_high_next = 1'b0;
            retry_next = 10'd0;
        end

        // A disable or a commanded restart is not a loss of lock.
        if (lost_clear)
            lost_next = 1'b0;
        if (locked && !locked_next && !commanded && en_sync && !frozen)
            lost_next = 1'b1;
    end

    // HOP AND FLAGS
    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n)      hop <= 9'(HOP);
        else if (hop_load) hop <= hop_value;

    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n) {under_seen, over_seen} <= 2'b00;
        else          {under_seen, over_seen} <= {under, over};

    // Lost is left out of the hold so that a clear still reaches it.
    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n) lost <= 1'b0;
        else          lost <= lost_next;

    // STATE REGISTERS
    // The thermometer code is registered here from the next counter value, so the
    // fine units change on the same clk edge as coarse.
    // Hold freezes the loop where it is, and a restart that arrives meanwhile is dropped.
    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            state <= WAIT;
            timer <= 5'd0;
            search_bit <= 2'd3;
            votes <= 3'd0;
            coarse <= COARSE_START;
            count <= COUNT_START;
            unit <= thermometer(COUNT_START);
            history_valid <= 1'b0;
            last_long <= 1'b0;
            run_length <= 6'd0;
            fast <= 1'b1;
            reversals <= 4'd0;
            locked <= 1'b0;
            armed <= 1'b0;
            flags <= '0;
            outward <= 5'd0;
            out_of_range <= 1'b0;
            range_high <= 1'b0;
            retry <= 10'd0;
        end else if (!frozen) begin
            state <= state_next;
            timer <= timer_next;
            search_bit <= search_bit_next;
            votes <= votes_next;
            coarse <= coarse_next;
            count <= count_next;
            unit <= thermometer(count_next);
            history_valid <= history_valid_next;
            last_long <= last_long_next;
            run_length <= run_length_next;
            fast <= fast_next;
            reversals <= reversals_next;
            locked <= locked_next;
            armed <= armed_next;
            flags <= flags_next;
            outward <= outward_next;
            out_of_range <= out_of_range_next;
            range_high <= range_high_next;
            retry <= retry_next;
        end
    end

endmodule

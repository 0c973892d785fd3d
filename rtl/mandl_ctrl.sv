// Loop controller of the mandl DLL on clk_logic.

`timescale 1ns / 1ps

module mandl_ctrl #(
    parameter int WAIT_CYCLES = 32  // bias wait after reset and en, at most 32
) (
    input  logic        clk,
    input  logic        reset_n,           // rst_n, released through a synchroniser on clk
    input  logic        enable,            // en, cleared at once when en falls
    input  logic        watchdog_n,        // low from a watchdog timeout until two clk edges after it ends
    input  logic        dec,               // p8 was high at the p0 edge (line short)
    input  logic [8:1]  samp,
    output logic [3:0]  coarse,
    output logic [63:1] unit,              // unit k on when the fine code is at least k
    output logic [8:0]  count,
    output logic [1:0]  state_code,
    output logic        locked,
    output logic        lost,
    output logic        out_of_range,
    output logic        under_seen,
    output logic        over_seen,

    // register block, on clk
    input  logic        restart_request,   // held until restart_taken
    input  logic        restart_preset,
    input  logic [3:0]  restart_coarse,
    input  logic [8:0]  restart_count,
    output logic        restart_taken,
    input  logic        timeout_request,   // held until timeout_taken
    output logic        timeout_taken,
    input  logic        hold,
    input  logic        fast_enable,
    input  logic signed [8:0] hop_trim,  // counts added to every hop-table entry
    input  logic        clear_lost,        // one-cycle pulses
    input  logic        clear_under,
    input  logic        clear_over
);

    localparam int TRIAL_WAIT = 4;
    localparam int TRIAL_VOTES = 4;
    localparam int SETTLE_CYCLES = 4;
    localparam int FAST_AFTER = 32;
    localparam int FAST_STEP = 8;
    localparam int LOCK_REVERSALS = 8;
    localparam int LOCK_RUN = 16;        // equal decisions that drop lock
    localparam int HOP_RUN = 32;         // the same for HOP_GRACE decisions after a hop
    localparam int HOP_GRACE = 32;
    localparam int HELD_RUN = 24;        // equal decisions against the held side that drop lock
    localparam int SHADOW_DECISIONS = 31;  // odd, so the sum never ties
    localparam int PRESET_CHECK = 4;     // decisions after a preset that may send it to the search
    localparam int WINDOW = 16;
    localparam int RESTART_FLAGS = 8;
    localparam int OUTWARD_CYCLES = 16;
    localparam int RANGE_RETRY = 1024;

    localparam logic [3:0] COARSE_START = 4'd8;
    localparam logic [8:0] COUNT_START = 9'd256;
    localparam logic [8:0] COUNT_TOP = 9'd511;

    `include "mandl_hop_table.svh"

    if (WAIT_CYCLES < 1 || WAIT_CYCLES > 32)
        $error("WAIT_CYCLES must lie between 1 and 32");

    typedef enum logic [1:0] {
        WAIT,
        SEARCH,
        SETTLE,
        TRACK
    } state_t;

    // RESETS
    // en low resets the loop but keeps the sticky flags. A watchdog timeout clears
    // only the lock and its reversal count, since clk may be stopped.
    logic loop_reset_n, lock_reset_n;

    assign loop_reset_n = reset_n & enable;
    assign lock_reset_n = loop_reset_n & watchdog_n;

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
    logic        locked_next;
    logic        armed, armed_next;
    logic [WINDOW-1:0] flags, flags_next;        // UNDER or OVER in the last cycles
    logic [4:0]  outward, outward_next;
    logic        out_of_range_next;
    logic        range_high, range_high_next;
    logic [9:0]  retry, retry_next;
    logic [5:0]  hop_grace, hop_grace_next;      // decisions left at the longer run limit
    logic [2:0]  preset_check, preset_check_next;

    assign state_code = state;

    function automatic logic [63:1] thermometer(input logic [8:0] value);
        for (int k = 1; k <= 63; k++) thermometer[k] = (value[8:3] >= 6'(k));
    endfunction

    // The trim may push an entry past either end, where it saturates so the counter never wraps.
    function automatic logic [8:0] trimmed(input logic [8:0] entry, input logic signed [8:0] trim);
        logic signed [10:0] sum;
        sum = $signed({2'b00, entry}) + 11'(trim);
        if (sum < 0) return 9'd0;
        if (sum > $signed({2'b00, COUNT_TOP})) return COUNT_TOP;
        return 9'(sum);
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
    logic        hop_now;
    logic [8:0]  hop_up_count, hop_down_count;

    // HOP TARGETS
    // Looked up from coarse alone, so the table and the trim stay off the decision path.
    always_comb begin
        hop_up_count = trimmed(hop_up_entry(coarse), hop_trim);
        hop_down_count = trimmed(hop_down_entry(coarse), hop_trim);
    end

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
                    track_count = hop_up_count;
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
                    track_count = hop_down_count;
                end else begin
                    track_count = 9'd0;
                end
            end else begin
                track_count = count - 9'(step);
            end
        end

        hop_now = track_coarse != coarse;
        at_top = (coarse == 4'd15) && (count == COUNT_TOP);
        at_bottom = (coarse == 4'd0) && (count == 9'd0);
        pushing_out = (at_top && long_decision) || (at_bottom && !long_decision);
        flag_seen = (under && coarse != 4'd0) || (over && coarse != 4'd15);
    end

    logic [WINDOW-1:0] flags_shifted;

    assign flags_shifted = {flags[WINDOW-2:0], flag_seen};

    // NEXT STATE
    // Hold freezes the loop where it is, with every count it keeps (the run, the
    // fast gear, the decisions since a hop, the reversals, the preset check, the
    // flag window and the out-of-range counts), and each resumes at the release. A
    // restart or a timeout that arrives meanwhile stays requested until hold is
    // cleared.
    logic start_search, long_run, run_fault, wait_over, load_preset;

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
        armed_next = armed;
        flags_next = flags;
        outward_next = outward;
        out_of_range_next = out_of_range;
        range_high_next = range_high;
        retry_next = retry;
        hop_grace_next = hop_grace;
        preset_check_next = preset_check;
        start_search = 1'b0;
        long_run = 1'b0;
        run_fault = 1'b0;
        wait_over = 1'b0;
        load_preset = 1'b0;
        restart_taken = 1'b0;
        timeout_taken = 1'b0;

        case (state)
            WAIT: begin
                timer_next = timer + 5'd1;
                if (timer == 5'(WAIT_CYCLES - 1)) begin
                    timer_next = 5'd0;
                    wait_over = 1'b1;
                    state_next = SEARCH;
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
                long_run = (run_length_next == 6'(FAST_AFTER));
                fast_next = fast_enable && !reversal && (fast || long_run);

                // lock
                // The carry of a hop may leave about two fine LSB to recover, so the run
                // limit is longer for a while after one.
                if (hop_now)
                    hop_grace_next = 6'(HOP_GRACE);
                else if (hop_grace != 6'd0)
                    hop_grace_next = hop_grace - 6'd1;
                run_fault = run_length_next >= ((hop_grace != 6'd0) ? 6'(HOP_RUN) : 6'(LOCK_RUN));

                if (under || over || fast_next || run_fault)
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

                if (under || over || fast_next || run_fault || out_of_range_next)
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

                // A preset far from the lock reads UNDER or OVER at once, and the search
                // gets there sooner than tracking band by band.
                if (preset_check != 3'd0) begin
                    preset_check_next = preset_check - 3'd1;
                    if (flag_seen) start_search = 1'b1;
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

        // REQUESTS FROM THE REGISTER BLOCK
        // A restart waits for the end of the bias wait. A timeout needs no action
        // there, as a search follows the wait anyway.
        if (!hold) begin
            if (restart_request && (state != WAIT || wait_over)) begin
                restart_taken = 1'b1;
                if (restart_preset) load_preset = 1'b1;
                else start_search = 1'b1;
            end
            if (timeout_request) begin
                timeout_taken = 1'b1;
                if (state != WAIT && !load_preset) start_search = 1'b1;
            end
        end

        if (load_preset) begin
            state_next = SETTLE;
            timer_next = 5'd0;
            coarse_next = restart_coarse;
            count_next = restart_count;
            preset_check_next = 3'(PRESET_CHECK);
        end

        if (start_search && !load_preset) begin
            state_next = SEARCH;
            timer_next = 5'd0;
            search_bit_next = 2'd3;
            votes_next = 3'd0;
            coarse_next = COARSE_START;
            count_next = COUNT_START;
            preset_check_next = 3'd0;
        end

        // Every start from a search or a preset drops lock and its history.
        if (state_next != TRACK || start_search || load_preset) begin
            history_valid_next = 1'b0;
            last_long_next = 1'b0;
            run_length_next = 6'd0;
            fast_next = fast_enable;
            reversals_next = 4'd0;
            locked_next = 1'b0;
            armed_next = 1'b0;
            flags_next = '0;
            outward_next = 5'd0;
            hop_grace_next = 6'd0;
        end
    end

    // HOLD
    // The held code sits on one side of the threshold, so its decisions repeat and
    // the run limit of tracking can't apply. The shadow counter sums the first
    // held decisions, one count up for long and one down for short, and so gives
    // the side the held code sits on. A run that begins against that side shows
    // that the line has crossed the held code. A line that drifts further onto the
    // held code's own side gives the same decisions as a still one, and only UNDER
    // or OVER can show it. The run is longer than in tracking because a held code
    // inside the detector's noise gives mixed decisions for as long as it is held.
    //
    // The first held decision was sampled on the code before the last tracking
    // step, which can lie on the other side of the threshold, so it stays out of
    // the sum and the run. UNDER or OVER on it still drops lock.
    logic              held_settled;
    logic              held_valid, held_last, held_against;
    logic [5:0]        held_run, held_count;
    logic signed [6:0] shadow;
    logic              held_reversal, held_fall;
    logic [5:0]        held_run_next;
    logic              held_against_next;

    always_comb begin
        held_reversal = !held_valid || (long_decision != held_last);
        held_run_next = held_reversal ? 6'd1 : (held_run < 6'(HELD_RUN)) ? held_run + 6'd1 : held_run;
        if (held_reversal)
            held_against_next = long_decision ? (shadow < 0) : (shadow > 0);
        else
            held_against_next = held_against;
        held_fall = hold && state == TRACK &&
                    (under || over || (held_settled && held_against_next && held_run_next == 6'(HELD_RUN)));
    end

    always_ff @(posedge clk or negedge loop_reset_n)
        if (!loop_reset_n) begin
            held_settled <= 1'b0;
            held_valid <= 1'b0;
            held_last <= 1'b0;
            held_against <= 1'b0;
            held_run <= 6'd0;
            held_count <= 6'd0;
            shadow <= 7'sd0;
        end else if (!hold || state != TRACK) begin
            held_settled <= 1'b0;
            held_valid <= 1'b0;
            held_against <= 1'b0;
            held_run <= 6'd0;
            held_count <= 6'd0;
            shadow <= 7'sd0;
        end else if (!held_settled) begin
            held_settled <= 1'b1;
        end else begin
            held_valid <= 1'b1;
            held_last <= long_decision;
            held_against <= held_against_next;
            held_run <= held_run_next;
            if (held_count < 6'(SHADOW_DECISIONS)) begin
                held_count <= held_count + 6'd1;
                shadow <= long_decision ? shadow + 7'sd1 : shadow - 7'sd1;
            end
        end

    // STICKY FLAGS
    // A commanded restart or preset is not a loss of lock. A flag set and cleared
    // in one cycle stays set, so no event is lost to a clear.
    logic lock_fell;

    assign lock_fell = locked && (hold ? held_fall : (!locked_next && !restart_taken));

    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n) begin
            lost <= 1'b0;
            under_seen <= 1'b0;
            over_seen <= 1'b0;
        end else begin
            lost <= lock_fell || (lost && !clear_lost);
            under_seen <= (state == TRACK && under) || (under_seen && !clear_under);
            over_seen <= (state == TRACK && over) || (over_seen && !clear_over);
        end

    // LOCK
    // A timeout clears these two asynchronously, so they are registered apart.
    always_ff @(posedge clk or negedge lock_reset_n)
        if (!lock_reset_n) begin
            locked <= 1'b0;
            reversals <= 4'd0;
        end else if (!hold) begin
            locked <= locked_next;
            reversals <= reversals_next;
        end else if (held_fall) begin
            locked <= 1'b0;
            reversals <= 4'd0;
        end

    // STATE REGISTERS
    // The thermometer code is registered here from the next counter value, so the
    // fine units change on the same clk edge as coarse.
    always_ff @(posedge clk or negedge loop_reset_n) begin
        if (!loop_reset_n) begin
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
            armed <= 1'b0;
            flags <= '0;
            outward <= 5'd0;
            out_of_range <= 1'b0;
            range_high <= 1'b0;
            retry <= 10'd0;
            hop_grace <= 6'd0;
            preset_check <= 3'd0;
        end else if (!hold) begin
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
            armed <= armed_next;
            flags <= flags_next;
            outward <= outward_next;
            out_of_range <= out_of_range_next;
            range_high <= range_high_next;
            retry <= retry_next;
            hop_grace <= hop_grace_next;
            preset_check <= preset_check_next;
        end
    end

endmodule

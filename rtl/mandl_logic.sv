// Top of the mandl logic: loop controller, duty corrector counter, register block and their synchronisers.

`timescale 1ns / 1ps

module mandl_logic #(
    parameter int WAIT_CYCLES = 32  // bias wait in clk cycles, shorter only in a bench whose bias starts settled
) (
    input  logic        clk,           // clk_logic
    input  logic        rst_n,
    input  logic        en,
    input  logic        dec,
    input  logic [8:1]  samp,
    input  logic        high,          // retimed duty flop, P8 still high at the P4 edge
    input  logic        hclk,
    input  logic [2:0]  addr,
    input  logic [15:0] wdata,
    input  logic        we,
    output logic [3:0]  coarse,
    output logic [63:1] unit,
    output logic [5:0]  duty,
    output logic        duty_locked,
    output logic        locked,
    output logic        lost,
    output logic        out_of_range,
    output logic [15:0] rdata
);

    // SYNCHRONISERS
    // Each one asserts at once and releases on the second edge of its clock.
    logic reset_meta, reset_n;
    logic host_reset_meta, host_reset_n;
    logic enable_meta, enable, enable_clear_n;
    logic watchdog_meta, watchdog_n, watchdog_clear;
    logic timeout_clear;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) {reset_n, reset_meta} <= 2'b00;
        else        {reset_n, reset_meta} <= {reset_meta, 1'b1};

    always_ff @(posedge hclk or negedge rst_n)
        if (!rst_n) {host_reset_n, host_reset_meta} <= 2'b00;
        else        {host_reset_n, host_reset_meta} <= {host_reset_meta, 1'b1};

    // en clears its synchroniser directly, so a pulse shorter than a clk cycle still
    // restarts the bias wait.
    assign enable_clear_n = en & rst_n;

    always_ff @(posedge clk or negedge enable_clear_n)
        if (!enable_clear_n) {enable, enable_meta} <= 2'b00;
        else                 {enable, enable_meta} <= {enable_meta, 1'b1};

    // A watchdog timeout comes from hclk while clk may be stopped, so it clears the
    // lock here without a clk edge. The clear ends once clk has taken the timeout,
    // so the lock can return while hclk is stopped.
    assign watchdog_clear = timeout_clear | ~rst_n;

    always_ff @(posedge clk or posedge watchdog_clear)
        if (watchdog_clear) {watchdog_n, watchdog_meta} <= 2'b00;
        else                {watchdog_n, watchdog_meta} <= {watchdog_meta, 1'b1};

    // LOOP
    logic        restart_request, restart_preset, restart_taken;
    logic [3:0]  restart_coarse;
    logic [8:0]  restart_count, count;
    logic signed [8:0] hop_trim;
    logic        timeout_request, timeout_taken;
    logic        hold, fast_enable;
    logic        clear_lost, clear_under, clear_over, clear_duty_range;
    logic        duty_enable, duty_range;
    logic [1:0]  state_code;
    logic        loop_lost, under_seen, over_seen, watchdog_lost;

    mandl_ctrl #(.WAIT_CYCLES(WAIT_CYCLES)) ctrl (
        .clk,
        .reset_n,
        .enable,
        .watchdog_n,
        .dec,
        .samp,
        .coarse,
        .unit,
        .count,
        .state_code,
        .locked,
        .lost(loop_lost),
        .out_of_range,
        .under_seen,
        .over_seen,
        .restart_request,
        .restart_preset,
        .restart_coarse,
        .restart_count,
        .restart_taken,
        .timeout_request,
        .timeout_taken,
        .hold,
        .fast_enable,
        .hop_trim,
        .clear_lost,
        .clear_under,
        .clear_over
    );

    // DUTY CORRECTOR
    // The counter runs only while the loop is locked and CTRL.duty is set. Four fresh samples of
    // high make one decision: three or four high step the code down, three or four low step it up,
    // and a 2-2 tie leaves it. The window starts again after every decision.
    //
    // The code reaches the corrector asynchronously to the line. The sample read on the first edge
    // after a step was taken before the step, and the one read on the second edge was taken across
    // the falling edge that the step disturbs, so both are dropped.
    localparam logic [5:0] DUTY_START = 6'd32;
    localparam logic [5:0] DUTY_TOP = 6'd63;
    localparam int DUTY_VOTES = 4;
    localparam int DUTY_AGREE = 3;
    localparam int DUTY_SKIP = 2;        // samples dropped after a step
    localparam int DUTY_REVERSALS = 8;
    localparam int DUTY_RUN = 8;         // equal steps that drop duty_locked

    logic       duty_reset_n, duty_lock_reset_n, duty_running;
    logic [1:0] duty_skip;
    logic [1:0] duty_samples;            // fresh samples in the window
    logic [1:0] duty_highs;
    logic [2:0] duty_votes;
    logic       duty_decide, duty_down, duty_up, duty_blocked;

    assign duty_reset_n = reset_n & enable;
    assign duty_lock_reset_n = duty_reset_n & watchdog_n;
    assign duty_running = duty_enable & locked;

    assign duty_votes = {1'b0, duty_highs} + 3'(high);
    assign duty_decide = duty_running && duty_skip == 2'd0 && duty_samples == 2'(DUTY_VOTES - 1);
    assign duty_down = duty_decide && duty_votes >= 3'(DUTY_AGREE);
    assign duty_up = duty_decide && duty_votes <= 3'(DUTY_VOTES - DUTY_AGREE);
    assign duty_blocked = (duty_down && duty == 6'd0) || (duty_up && duty == DUTY_TOP);

    // code and window
    always_ff @(posedge clk or negedge duty_reset_n)
        if (!duty_reset_n) begin
            duty <= DUTY_START;
            duty_skip <= 2'd0;
            duty_samples <= 2'd0;
            duty_highs <= 2'd0;
        end else if (!duty_running) begin
            duty_skip <= 2'd0;
            duty_samples <= 2'd0;
            duty_highs <= 2'd0;
        end else if (duty_skip != 2'd0) begin
            duty_skip <= duty_skip - 2'd1;
        end else if (duty_decide) begin
            duty_samples <= 2'd0;
            duty_highs <= 2'd0;
            if ((duty_down || duty_up) && !duty_blocked) begin
                duty <= duty_down ? duty - 6'd1 : duty + 6'd1;
                duty_skip <= 2'(DUTY_SKIP);
            end
        end else begin
            duty_samples <= duty_samples + 2'd1;
            duty_highs <= duty_highs + 2'(high);
        end

    // duty_locked
    // A decision at an end counts as a step here, so a code held at an end never reads as settled.
    logic       duty_history, duty_last_down, duty_reversal;
    logic [3:0] duty_run, duty_run_next, duty_reversals, duty_reversals_next;

    always_comb begin
        duty_reversal = duty_history && (duty_down != duty_last_down);
        duty_run_next = (!duty_history || duty_reversal) ? 4'd1 :
                        (duty_run < 4'(DUTY_RUN)) ? duty_run + 4'd1 : duty_run;
        duty_reversals_next = (duty_reversal && duty_reversals < 4'(DUTY_REVERSALS)) ? duty_reversals + 4'd1
                                                                                    : duty_reversals;
    end

    always_ff @(posedge clk or negedge duty_lock_reset_n)
        if (!duty_lock_reset_n) begin
            duty_locked <= 1'b0;
            duty_history <= 1'b0;
            duty_last_down <= 1'b0;
            duty_run <= 4'd0;
            duty_reversals <= 4'd0;
        end else if (!duty_running) begin
            duty_locked <= 1'b0;
            duty_history <= 1'b0;
            duty_last_down <= 1'b0;
            duty_run <= 4'd0;
            duty_reversals <= 4'd0;
        end else if (duty_down || duty_up) begin
            duty_history <= 1'b1;
            duty_last_down <= duty_down;
            duty_run <= duty_run_next;
            if (duty_run_next == 4'(DUTY_RUN)) begin
                duty_locked <= 1'b0;
                duty_reversals <= 4'd0;
            end else begin
                duty_reversals <= duty_reversals_next;
                if (duty_reversals_next == 4'(DUTY_REVERSALS)) duty_locked <= 1'b1;
            end
        end

    // sticky range flag
    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n) duty_range <= 1'b0;
        else          duty_range <= (duty_running && duty_blocked) || (duty_range && !clear_duty_range);

    // REGISTERS
    mandl_regs regs (
        .hclk,
        .host_reset_n,
        .clk,
        .reset_n,
        .addr,
        .wdata,
        .we,
        .rdata,
        .restart_request,
        .restart_preset,
        .restart_coarse,
        .restart_count,
        .restart_taken,
        .timeout_clear,
        .timeout_request,
        .timeout_taken,
        .hold,
        .fast_enable,
        .hop_trim,
        .clear_lost,
        .clear_under,
        .clear_over,
        .clear_duty_range,
        .duty_enable,
        .coarse,
        .count,
        .state_code,
        .locked,
        .lost(loop_lost),
        .out_of_range,
        .under_seen,
        .over_seen,
        .duty,
        .duty_locked,
        .duty_range,
        .watchdog_lost
    );

    assign lost = loop_lost | watchdog_lost;

endmodule

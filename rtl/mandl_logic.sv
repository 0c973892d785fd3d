// Top of the mandl logic: loop controller, register block and their synchronisers.

`timescale 1ns / 1ps

module mandl_logic #(
    parameter int WAIT_CYCLES = 32  // bias wait in clk cycles, shorter only in a bench whose bias starts settled
) (
    input  logic        clk,           // clk_logic
    input  logic        rst_n,
    input  logic        en,
    input  logic        dec,
    input  logic [8:1]  samp,
    input  logic        hclk,
    input  logic [2:0]  addr,
    input  logic [15:0] wdata,
    input  logic        we,
    output logic [3:0]  coarse,
    output logic [63:1] unit,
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
    logic        clear_lost, clear_under, clear_over;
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
        .coarse,
        .count,
        .state_code,
        .locked,
        .lost(loop_lost),
        .out_of_range,
        .under_seen,
        .over_seen,
        .watchdog_lost
    );

    assign lost = loop_lost | watchdog_lost;

endmodule

// Top of the mandl logic: loop controller, register block and DAC code registers.

`timescale 1ns / 1ps

module mandl_logic #(
    parameter int HOP = 192  // 8 Ic/If with the measured Ic = 24 If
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

    // LOOP TO REGISTERS
    logic        restart, restart_preset, hold, fast_enable, hop_load, lost_clear;
    logic [3:0]  restart_coarse;
    logic [8:0]  restart_count, hop_value, count;
    logic        under_seen, over_seen;
    logic [1:0]  state_code;
    logic        locked_status, lost_status, no_clock;

    mandl_ctrl #(.HOP(HOP)) ctrl (
        .clk,
        .rst_n,
        .en,
        .dec,
        .samp,
        .preset_load(1'b0),
        .preset_coarse(4'd0),
        .preset_count(9'd0),
        .coarse,
        .fine(),
        .unit,
        .locked,
        .lost,
        .out_of_range,
        .restart,
        .restart_preset,
        .restart_coarse,
        .restart_count,
        .hold,
        .fast_enable,
        .hop_load,
        .hop_value,
        .lost_clear,
        .count,
        .under_seen,
        .over_seen,
        .state_code
    );

    mandl_regs #(.HOP(HOP)) regs (
        .hclk,
        .clk,
        .rst_n,
        .addr,
        .wdata,
        .we,
        .rdata,
        .restart,
        .restart_preset,
        .restart_coarse,
        .restart_count,
        .hold,
        .fast_enable,
        .hop_load,
        .hop_value,
        .lost_clear,
        .coarse,
        .count,
        .locked,
        .lost,
        .out_of_range,
        .under_seen,
        .over_seen,
        .state_code,
        .locked_status,
        .lost_status,
        .no_clock
    );

endmodule

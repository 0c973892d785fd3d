// Top of mandl_ctrl for ngspice d_cosim through Icarus.

// The shim turns ngspice time into ticks of the precision set here. The retimed
// inputs follow clk by a short clk-to-q, and a coarse tick could put both into
// one step, where they race.
`timescale 1ns / 1ps

module mandl_ctrl_cosim (
    input  wire       clk,
    input  wire       rst_n,
    input  wire       en,
    input  wire       dec,
    input  wire [8:1] samp,
    input  wire       preset_load,
    input  wire [3:0] preset_coarse,
    input  wire [8:0] preset_count,
    output wire [3:0] coarse,
    output wire [63:43] unit_high,
    output wire [42:22] unit_middle,
    output wire [21:1] unit_low,
    output wire [5:0] fine,  // for the bench's records
    output wire       locked,
    output wire       lost,
    output wire       out_of_range
);

    // The register block is not part of this view, so its controls are tied to
    // their reset values.

    // An input between the thresholds of an adc_bridge arrives as x, and a
    // rising clk that passes through x would clock the logic twice. Every
    // input is therefore taken as 1 only when it is exactly 1.
    logic       clk_in, rst_n_in, en_in, dec_in, preset_load_in;
    logic [8:1] samp_in;
    logic [3:0] preset_coarse_in;
    logic [8:0] preset_count_in;

    always_comb begin
        clk_in = (clk === 1'b1);
        rst_n_in = (rst_n === 1'b1);
        en_in = (en === 1'b1);
        dec_in = (dec === 1'b1);
        preset_load_in = (preset_load === 1'b1);
        for (int k = 1; k <= 8; k++) samp_in[k] = (samp[k] === 1'b1);
        for (int k = 0; k < 4; k++) preset_coarse_in[k] = (preset_coarse[k] === 1'b1);
        for (int k = 0; k < 9; k++) preset_count_in[k] = (preset_count[k] === 1'b1);
    end

    // Thermometer of the fine code for the unit DAC. It decodes mandl_ctrl's
    // registered fine code with no delay, so in Icarus every unit changes in the
    // time step that coarse does.
    // The Icarus shim of d_cosim keeps each port in one 32-bit word and hangs on
    // a wider one, so the 63 units leave in three ports.
    logic [63:1] unit;

    always_comb
        for (int k = 1; k <= 63; k++) unit[k] = (fine >= k);

    assign unit_high = unit[63:43];
    assign unit_middle = unit[42:22];
    assign unit_low = unit[21:1];

    mandl_ctrl ctrl (
        .clk(clk_in),
        .rst_n(rst_n_in),
        .en(en_in),
        .dec(dec_in),
        .samp(samp_in),
        .preset_load(preset_load_in),
        .preset_coarse(preset_coarse_in),
        .preset_count(preset_count_in),
        .coarse,
        .fine,
        .locked,
        .lost,
        .out_of_range,
        .restart(1'b0),
        .restart_preset(1'b0),
        .restart_coarse(4'd0),
        .restart_count(9'd0),
        .hold(1'b0),
        .fast_enable(1'b1),
        .hop_load(1'b0),
        .hop_value(9'd0),
        .lost_clear(1'b0),
        .count(),
        .under_seen(),
        .over_seen(),
        .state_code()
    );

endmodule

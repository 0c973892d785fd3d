// Top of mandl_logic for ngspice d_cosim through Icarus, with a bench-side host.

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
    output logic [5:0] fine,  // for the bench's records
    output wire       locked,
    output wire       lost,
    output wire       out_of_range
);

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

    // BENCH HOST
    // The host runs on clk_logic as its hclk. Four cycles after reset, when the
    // register block's own reset has released, it writes PRESET, sets
    // CTRL.preset and then writes the restart, which the logic queues until its
    // bias wait ends.
    logic [2:0]  host_step;
    logic [2:0]  addr;
    logic [15:0] wdata;
    logic        we;

    always_ff @(posedge clk_in or negedge rst_n_in) begin
        if (!rst_n_in) begin
            host_step <= 3'd0;
            addr <= 3'd0;
            wdata <= 16'd0;
            we <= 1'b0;
        end else begin
            we <= 1'b0;
            if (preset_load_in && host_step != 3'd7) begin
                host_step <= host_step + 3'd1;
                we <= host_step >= 3'd4;
                case (host_step)
                    3'd4: begin addr <= 3'd1; wdata <= {3'd0, preset_coarse_in, preset_count_in}; end
                    3'd5: begin addr <= 3'd0; wdata <= 16'b1100; end
                    default: begin addr <= 3'd0; wdata <= 16'b0001; end
                endcase
            end
        end
    end

    // The Icarus shim of d_cosim keeps each port in one 32-bit word and hangs on
    // a wider one, so the 63 units leave in three ports.
    logic [63:1] unit;

    assign unit_high = unit[63:43];
    assign unit_middle = unit[42:22];
    assign unit_low = unit[21:1];

    always_comb begin
        fine = 6'd0;
        for (int k = 1; k <= 63; k++) fine += 6'(unit[k]);
    end

    mandl_logic logic_top (
        .clk(clk_in),
        .rst_n(rst_n_in),
        .en(en_in),
        .dec(dec_in),
        .samp(samp_in),
        .hclk(clk_in),
        .addr,
        .wdata,
        .we,
        .coarse,
        .unit,
        .locked,
        .lost,
        .out_of_range,
        .rdata()
    );

endmodule

// Testbench top that runs mandl_logic in ngspice through d_cosim, with a host that finds or is given the preset.

// The shim turns ngspice time into ticks of the precision set here. The retimed
// inputs follow clk by a short clk-to-q, and a coarse tick could put both into
// one step, where they race.
`timescale 1ns / 1ps

module mandl_logic_cosim #(
    parameter int WAIT_CYCLES = 32,   // the logic's bias wait
    parameter int PRESET_STEPS = 4,   // fine steps below the lock code
    parameter int LOCK_COARSE = -1,   // a lock code given by the bench, or -1 to search for it
    parameter int LOCK_FINE = 0
) (
    input  wire        clk,
    input  wire        rst_n,
    input  wire        en,
    input  wire        dec,
    input  wire [8:1]  samp,
    input  wire        hclk,
    input  wire        find_preset,  // 0 leaves the logic to its own search from reset
    output logic [3:0] coarse,
    output wire [63:43] unit_high,
    output wire [42:22] unit_middle,
    output wire [21:1] unit_low,
    output wire        locked,
    output wire        lost,
    output wire        out_of_range,
    output logic       handed        // the logic drives the DAC
);

    localparam logic [2:0] CTRL = 3'd0;
    localparam logic [2:0] PRESET = 3'd1;
    localparam logic [2:0] STATUS = 3'd2;

    localparam int TRIAL_CYCLES = 2;  // code out, then one retimed decision
    localparam int BUSY_BIT = 8;      // STATUS.busy

    // INPUT LEVELS
    // An input between the thresholds of an adc_bridge arrives as x, and a
    // rising clk that passes through x would clock the logic twice. Every
    // input is therefore taken as 1 only when it is exactly 1.
    logic       clk_in, rst_n_in, en_in, dec_in, hclk_in, find_in;
    logic [8:1] samp_in;

    always_comb begin
        clk_in = (clk === 1'b1);
        rst_n_in = (rst_n === 1'b1);
        en_in = (en === 1'b1);
        dec_in = (dec === 1'b1);
        hclk_in = (hclk === 1'b1);
        find_in = (find_preset === 1'b1);
        for (int k = 1; k <= 8; k++) samp_in[k] = (samp[k] === 1'b1);
    end

    // LOGIC UNDER TEST
    logic [3:0]  logic_coarse;
    logic [63:1] logic_unit;
    logic [2:0]  addr;
    logic [15:0] wdata, rdata;
    logic        we;

    // The core of these decks has no duty corrector, so duty is left open and high is held low.
    // The counter then only runs up towards 63 once the loop locks, which nothing in the deck reads,
    // and the host's CTRL write below clears CTRL.duty and stops it.
    mandl_logic #(.WAIT_CYCLES(WAIT_CYCLES)) dut (
        .clk(clk_in),
        .rst_n(rst_n_in),
        .en(en_in),
        .dec(dec_in),
        .samp(samp_in),
        .high(1'b0),
        .hclk(hclk_in),
        .addr,
        .wdata,
        .we,
        .coarse(logic_coarse),
        .unit(logic_unit),
        .duty(),
        .duty_locked(),
        .locked,
        .lost,
        .out_of_range,
        .rdata
    );

    // OPEN-LOOP SEARCH ON CLK
    // The same binary search as the logic's, coarse bits at fine 32 and then
    // the fine bits, read from the real retimed detector and bank. One decision
    // a trial fits all ten trials inside the logic's bias wait. A lock code
    // given by the bench skips the search, and the DAC holds its preset from
    // the start.
    localparam bit GIVEN = LOCK_COARSE >= 0;

    logic       reset_meta, reset_n;
    logic       long_decision;
    logic [3:0] search_coarse;
    logic [5:0] search_fine;
    logic [3:0] trial;        // 3 to 0 coarse bits, then 5 to 0 fine bits as 9 to 4
    logic [1:0] wait_cycles;
    logic       found;
    logic [3:0] preset_coarse;
    logic [8:0] preset_count;
    logic [5:0] lock_fine;

    assign long_decision = samp_in[1] | |(samp_in[6:1] & ~samp_in[7:2]) | (|samp_in & ~dec_in);
    assign lock_fine = long_decision ? search_fine : search_fine & ~6'd1;

    always_ff @(posedge clk_in or negedge rst_n_in)
        if (!rst_n_in) {reset_n, reset_meta} <= 2'b00;
        else           {reset_n, reset_meta} <= {reset_meta, 1'b1};

    // The preset sits on a DAC step boundary, a band lower where the fine code
    // runs out, counted on from the code that a downward hop lands on.
    `include "mandl_hop_table.svh"

    function automatic logic [12:0] preset_below(input logic [3:0] band, input logic [5:0] fine);
        int steps, below;
        steps = int'(fine) - PRESET_STEPS;
        below = band;
        if (steps < 0 && below > 0) begin
            below -= 1;
            steps += int'(hop_down_entry(band) >> 3);
        end
        if (steps < 0) steps = 0;
        return {4'(below), 9'(8 * steps)};
    endfunction

    always_ff @(posedge clk_in or negedge reset_n) begin
        if (!reset_n) begin
            search_coarse <= 4'd8;
            search_fine <= 6'd32;
            trial <= 4'd3;
            wait_cycles <= 2'(TRIAL_CYCLES - 1);
            found <= GIVEN;
            {preset_coarse, preset_count} <= GIVEN ? preset_below(4'(LOCK_COARSE), 6'(LOCK_FINE)) : {4'd8, 9'd256};
        end else if (find_in && !found) begin
            if (wait_cycles != 0) begin
                wait_cycles <= wait_cycles - 2'd1;
            end else begin
                wait_cycles <= 2'(TRIAL_CYCLES - 1);
                if (trial <= 4'd3) begin
                    if (!long_decision) search_coarse[trial[1:0]] <= 1'b0;
                    if (trial != 4'd0) search_coarse[trial[1:0] - 2'd1] <= 1'b1;
                    trial <= (trial == 4'd0) ? 4'd9 : trial - 4'd1;
                end else begin
                    if (!long_decision) search_fine[trial - 4'd4] <= 1'b0;
                    if (trial != 4'd4) begin
                        search_fine[trial - 4'd5] <= 1'b1;
                        trial <= trial - 4'd1;
                    end else begin
                        found <= 1'b1;
                        search_fine <= lock_fine;
                        {preset_coarse, preset_count} <= preset_below(search_coarse, lock_fine);
                    end
                end
            end
        end
    end

    // The search result goes to the run log as figures of the bench.
    always @(posedge found) if (!GIVEN) begin
        $display("search_coarse = %0d", search_coarse);
        $display("search_fine = %0d", search_fine);
    end

    // HOST ON HCLK
    // Writes PRESET, sets the preset and fast gear bits of CTRL, writes the
    // restart on its own (a restart write leaves the other bits alone), and
    // polls STATUS until busy has risen and fallen again.
    typedef enum logic [2:0] {
        IDLE,
        WRITE_PRESET,
        WRITE_CTRL,
        WRITE_RESTART,
        WAIT_BUSY,
        WAIT_TAKEN,
        DONE
    } host_t;

    host_t      host;
    logic [1:0] found_sync;
    logic       written, taken;

    always_ff @(posedge hclk_in or negedge rst_n_in) begin
        if (!rst_n_in) begin
            found_sync <= 2'b00;
            host <= IDLE;
            written <= 1'b0;
            taken <= 1'b0;
        end else begin
            found_sync <= {found_sync[0], found};
            case (host)
                IDLE: if (found_sync[1]) host <= WRITE_PRESET;
                WRITE_PRESET: host <= WRITE_CTRL;
                WRITE_CTRL: host <= WRITE_RESTART;
                WRITE_RESTART: begin
                    host <= WAIT_BUSY;
                    written <= 1'b1;
                end
                WAIT_BUSY: if (rdata[BUSY_BIT]) host <= WAIT_TAKEN;
                WAIT_TAKEN: if (!rdata[BUSY_BIT]) begin
                    host <= DONE;
                    taken <= 1'b1;
                end
                default: ;
            endcase
        end
    end

    always_comb begin
        addr = STATUS;
        wdata = 16'd0;
        we = 1'b0;
        case (host)
            WRITE_PRESET: begin
                addr = PRESET;
                wdata = {3'd0, preset_coarse, preset_count};
                we = 1'b1;
            end
            WRITE_CTRL: begin
                addr = CTRL;
                wdata = 16'b01100;  // preset, fast gear, duty corrector off
                we = 1'b1;
            end
            WRITE_RESTART: begin
                addr = CTRL;
                wdata = 16'b0001;
                we = 1'b1;
            end
            default: ;
        endcase
    end

    // HANDOVER ON CLK
    // The search code drives the DAC until the logic shows the preset or the
    // host reads the restart as taken, whichever comes first.
    logic [1:0]  written_sync, taken_sync;
    logic [5:0]  logic_fine;
    logic [5:0]  held_fine;
    logic [5:0]  preset_fine;

    assign preset_fine = preset_count[8:3];

    always_comb begin
        logic_fine = '0;
        for (int k = 1; k <= 63; k++) logic_fine += 6'(logic_unit[k]);
        held_fine = found ? preset_fine : search_fine;
    end

    always_ff @(posedge clk_in or negedge rst_n_in) begin
        if (!rst_n_in) begin
            written_sync <= 2'b00;
            taken_sync <= 2'b00;
            handed <= 1'b0;
        end else begin
            written_sync <= {written_sync[0], written};
            taken_sync <= {taken_sync[0], taken};
            if (written_sync[1] && logic_coarse == preset_coarse && logic_fine == preset_fine)
                handed <= 1'b1;
            if (taken_sync[1] || !find_in)
                handed <= 1'b1;
        end
    end

    // The Icarus shim of d_cosim keeps each port in one 32-bit word and hangs on
    // a wider one, so the 63 units leave in three ports.
    logic [63:1] unit;

    assign unit_high = unit[63:43];
    assign unit_middle = unit[42:22];
    assign unit_low = unit[21:1];

    always_comb begin
        if (handed || !find_in) begin
            coarse = logic_coarse;
            unit = logic_unit;
        end else begin
            coarse = found ? preset_coarse : search_coarse;
            for (int k = 1; k <= 63; k++) unit[k] = held_fine >= 6'(k);
        end
    end

endmodule

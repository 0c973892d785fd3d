// Register block of the mandl DLL on the host clock, with the clk_logic watchdog.

`timescale 1ns / 1ps

module mandl_regs #(
    parameter int HOP = 192,
    parameter int WATCHDOG = 64  // hclk cycles without an answer from clk before no_clock
) (
    input  logic        hclk,
    input  logic        clk,
    input  logic        rst_n,
    input  logic [2:0]  addr,
    input  logic [15:0] wdata,
    input  logic        we,
    output logic [15:0] rdata,

    // to the loop, on clk
    output logic        restart,
    output logic        restart_preset,
    output logic [3:0]  restart_coarse,
    output logic [8:0]  restart_count,
    output logic        hold,
    output logic        fast_enable,
    output logic        hop_load,
    output logic [8:0]  hop_value,
    output logic        lost_clear,

    // from the loop, on clk
    input  logic [3:0]  coarse,
    input  logic [8:0]  count,
    input  logic        locked,
    input  logic        lost,
    input  logic        out_of_range,
    input  logic        under_seen,
    input  logic        over_seen,
    input  logic [1:0]  state_code,

    // status on hclk
    output logic        locked_status,
    output logic        lost_status,
    output logic        no_clock
);

    localparam logic [2:0] CTRL = 3'd0;
    localparam logic [2:0] PRESET = 3'd1;
    localparam logic [2:0] STATUS = 3'd2;
    localparam logic [2:0] CODE = 3'd3;
    localparam logic [2:0] HOP_REG = 3'd4;
    localparam logic [2:0] WATCHDOG_REG = 3'd5;

    localparam int HOP_MIN = 9;
    localparam int HOP_MAX = 502;
    localparam int WATCHDOG_MIN = 16;

    // RESET SYNCHRONISERS
    logic host_reset_meta, host_reset_n;
    logic loop_reset_meta, loop_reset_n;

    always_ff @(posedge hclk or negedge rst_n)
        if (!rst_n) {host_reset_n, host_reset_meta} <= 2'b00;
        else        {host_reset_n, host_reset_meta} <= {host_reset_meta, 1'b1};

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) {loop_reset_n, loop_reset_meta} <= 2'b00;
        else        {loop_reset_n, loop_reset_meta} <= {loop_reset_meta, 1'b1};

    // HOST REGISTERS
    logic        restart_toggle, hold_bit, preset_bit, fast_bit;
    logic [3:0]  preset_coarse;
    logic [8:0]  preset_count;
    logic [8:0]  hop_reg;
    logic        hop_toggle;
    logic [15:0] watchdog_limit;
    logic        snapshot_request;
    logic        clear_toggle;
    logic        clear_lost;

    assign clear_lost = we && addr == STATUS && wdata[1];

    always_ff @(posedge hclk or negedge host_reset_n) begin
        if (!host_reset_n) begin
            restart_toggle <= 1'b0;
            hold_bit <= 1'b0;
            preset_bit <= 1'b0;
            fast_bit <= 1'b1;
            preset_coarse <= 4'd8;
            preset_count <= 9'd256;
            hop_reg <= 9'(HOP);
            hop_toggle <= 1'b0;
            watchdog_limit <= 16'(WATCHDOG);
            snapshot_request <= 1'b0;
            clear_toggle <= 1'b0;
        end else if (we) begin
            case (addr)
                CTRL: begin
                    if (wdata[0]) restart_toggle <= !restart_toggle;
                    hold_bit <= wdata[1];
                    preset_bit <= wdata[2];
                    fast_bit <= wdata[3];
                end
                PRESET: {preset_coarse, preset_count} <= wdata[12:0];
                STATUS: if (wdata[1]) clear_toggle <= !clear_toggle;
                CODE: snapshot_request <= !snapshot_request;
                HOP_REG: begin
                    if (wdata < 16'(HOP_MIN))      hop_reg <= 9'(HOP_MIN);
                    else if (wdata > 16'(HOP_MAX)) hop_reg <= 9'(HOP_MAX);
                    else                           hop_reg <= wdata[8:0];
                    hop_toggle <= !hop_toggle;
                end
                WATCHDOG_REG: watchdog_limit <= (wdata < 16'(WATCHDOG_MIN)) ? 16'(WATCHDOG_MIN) : wdata;
                default: ;
            endcase
        end
    end

    // HOST TO LOOP
    // Each toggle crosses through two flops. The values that go with it were
    // written at the same hclk edge or before, so they are stable when the
    // loop side sees the toggle change.
    logic [2:0] restart_sync, hop_sync, clear_sync;
    logic [1:0] hold_sync, fast_sync;

    always_ff @(posedge clk or negedge loop_reset_n) begin
        if (!loop_reset_n) begin
            restart_sync <= 3'b000;
            hop_sync <= 3'b000;
            clear_sync <= 3'b000;
            lost_clear <= 1'b0;
            hold_sync <= 2'b00;
            fast_sync <= 2'b11;
            restart <= 1'b0;
            restart_preset <= 1'b0;
            restart_coarse <= 4'd8;
            restart_count <= 9'd256;
            hop_load <= 1'b0;
            hop_value <= 9'(HOP);
        end else begin
            restart_sync <= {restart_sync[1:0], restart_toggle};
            hop_sync <= {hop_sync[1:0], hop_toggle};
            clear_sync <= {clear_sync[1:0], clear_toggle};
            lost_clear <= clear_sync[2] != clear_sync[1];
            hold_sync <= {hold_sync[0], hold_bit};
            fast_sync <= {fast_sync[0], fast_bit};
            restart <= restart_sync[2] != restart_sync[1];
            hop_load <= hop_sync[2] != hop_sync[1];
            if (restart_sync[2] != restart_sync[1]) begin
                restart_preset <= preset_bit;
                restart_coarse <= preset_coarse;
                restart_count <= preset_count;
            end
            if (hop_sync[2] != hop_sync[1])
                hop_value <= hop_reg;
        end
    end

    assign hold = hold_sync[1];
    assign fast_enable = fast_sync[1];

    // CODE SNAPSHOT
    logic [2:0]  snapshot_sync;
    logic        snapshot_ack;
    logic [12:0] snapshot;
    logic [1:0]  ack_sync;

    always_ff @(posedge clk or negedge loop_reset_n) begin
        if (!loop_reset_n) begin
            snapshot_sync <= 3'b000;
            snapshot_ack <= 1'b0;
            snapshot <= 13'd0;
        end else begin
            snapshot_sync <= {snapshot_sync[1:0], snapshot_request};
            if (snapshot_sync[2] != snapshot_sync[1]) begin
                snapshot <= {coarse, count};
                snapshot_ack <= !snapshot_ack;
            end
        end
    end

    always_ff @(posedge hclk or negedge host_reset_n)
        if (!host_reset_n) ack_sync <= 2'b00;
        else               ack_sync <= {ack_sync[0], snapshot_ack};

    // LOOP TO HOST
    // The state code crosses bit by bit and can read one step apart for an hclk cycle.
    logic [1:0] locked_sync, lost_sync, range_sync, under_sync, over_sync;
    logic [1:0] state_meta, state_sync;
    logic       no_clock_before, watchdog_lost;

    always_ff @(posedge hclk or negedge host_reset_n) begin
        if (!host_reset_n) begin
            locked_sync <= 2'b00;
            lost_sync <= 2'b00;
            range_sync <= 2'b00;
            under_sync <= 2'b00;
            over_sync <= 2'b00;
            state_meta <= 2'b00;
            state_sync <= 2'b00;
        end else begin
            locked_sync <= {locked_sync[0], locked};
            lost_sync <= {lost_sync[0], lost};
            range_sync <= {range_sync[0], out_of_range};
            under_sync <= {under_sync[0], under_seen};
            over_sync <= {over_sync[0], over_seen};
            state_meta <= state_code;
            state_sync <= state_meta;
        end
    end

    // WATCHDOG
    // A free-running toggle from clk can alias against hclk, so the heartbeat is a
    // round trip instead: hclk flips a ping, clk returns it, and each answer
    // restarts the count.
    logic        ping;
    logic [1:0]  ping_sync;
    logic [1:0]  pong_sync;
    logic [15:0] silent_cycles;

    always_ff @(posedge clk or negedge loop_reset_n)
        if (!loop_reset_n) ping_sync <= 2'b00;
        else               ping_sync <= {ping_sync[0], ping};

    always_ff @(posedge hclk or negedge host_reset_n) begin
        if (!host_reset_n) begin
            ping <= 1'b0;
            pong_sync <= 2'b00;
            silent_cycles <= 16'd0;
            no_clock <= 1'b0;
        end else begin
            pong_sync <= {pong_sync[0], ping_sync[1]};
            if (pong_sync[1] == ping) begin
                ping <= !ping;
                silent_cycles <= 16'd0;
                no_clock <= 1'b0;
            end else if (silent_cycles >= watchdog_limit - 16'd1) begin
                no_clock <= 1'b1;
            end else begin
                silent_cycles <= silent_cycles + 16'd1;
            end
        end
    end

    // STATUS
    // The loop's own lost flag is cleared through the loop. A stopped clk can
    // not move it, so the watchdog keeps a flag of its own.
    assign locked_status = locked_sync[1] && !no_clock;

    always_ff @(posedge hclk or negedge host_reset_n) begin
        if (!host_reset_n) begin
            no_clock_before <= 1'b0;
            watchdog_lost <= 1'b0;
        end else begin
            no_clock_before <= no_clock;
            if (no_clock && !no_clock_before)
                watchdog_lost <= 1'b1;
            else if (clear_lost)
                watchdog_lost <= 1'b0;
        end
    end

    assign lost_status = lost_sync[1] || watchdog_lost;

    // READ
    logic range_status, under_status, over_status, snapshot_ready;

    assign range_status = range_sync[1];
    assign under_status = under_sync[1];
    assign over_status = over_sync[1];
    assign snapshot_ready = ack_sync[1] == snapshot_request;

    always_comb begin
        rdata = 16'd0;
        case (addr)
            CTRL: rdata[3:1] = {fast_bit, preset_bit, hold_bit};
            PRESET: rdata[12:0] = {preset_coarse, preset_count};
            STATUS: rdata[7:0] = {state_sync, no_clock, over_status, under_status, range_status,
                                  lost_status, locked_status};
            CODE: rdata = {snapshot_ready, 2'b00, snapshot};
            HOP_REG: rdata[8:0] = hop_reg;
            WATCHDOG_REG: rdata = watchdog_limit;
            default: ;
        endcase
    end

endmodule

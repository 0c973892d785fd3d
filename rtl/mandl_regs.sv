// Register block of the mandl DLL on the host clock, with the clk_logic watchdog.

`timescale 1ns / 1ps

module mandl_regs #(
    parameter int WATCHDOG = 64  // hclk cycles without an answer from clk before no_clock
) (
    input  logic        hclk,
    input  logic        host_reset_n,      // rst_n, released through a synchroniser on hclk
    input  logic        clk,
    input  logic        reset_n,           // rst_n, released through a synchroniser on clk
    input  logic [2:0]  addr,
    input  logic [15:0] wdata,
    input  logic        we,
    output logic [15:0] rdata,

    // to the loop, on clk unless marked
    output logic        restart_request,
    output logic        restart_preset,
    output logic [3:0]  restart_coarse,
    output logic [8:0]  restart_count,
    input  logic        restart_taken,
    output logic        timeout_clear,     // asynchronous, from a timeout until clk has taken it
    output logic        timeout_request,
    input  logic        timeout_taken,
    output logic        hold,
    output logic        fast_enable,
    output logic signed [8:0] hop_trim,
    output logic        clear_lost,
    output logic        clear_under,
    output logic        clear_over,
    output logic        clear_duty_range,
    output logic        duty_enable,

    // from the loop, on clk
    input  logic [3:0]  coarse,
    input  logic [8:0]  count,
    input  logic [1:0]  state_code,
    input  logic        locked,
    input  logic        lost,
    input  logic        out_of_range,
    input  logic        under_seen,
    input  logic        over_seen,
    input  logic [5:0]  duty,
    input  logic        duty_locked,
    input  logic        duty_range,

    output logic        watchdog_lost      // on hclk
);

    localparam logic [2:0] CTRL = 3'd0;
    localparam logic [2:0] PRESET = 3'd1;
    localparam logic [2:0] STATUS = 3'd2;
    localparam logic [2:0] CODE = 3'd3;
    localparam logic [2:0] HOP_REG = 3'd4;
    localparam logic [2:0] WATCHDOG_REG = 3'd5;
    localparam logic [2:0] DUTY_REG = 3'd6;

    localparam int HOP_MIN = -256;
    localparam int HOP_MAX = 255;
    localparam int WATCHDOG_MIN = 16;

    localparam logic [20:0] RESET_SNAPSHOT = {6'd32, 2'd0, 4'd8, 9'd256};  // mid duty code, WAIT at the reset code

    // Every request below is a level or a toggle held in hclk until clk answers,
    // with its data held beside it. A request written while one is in flight waits
    // in a second copy, so no write is lost.

    // HOST WRITES
    logic       write_ctrl, write_restart, write_preset, write_status, write_code, write_hop, write_watchdog;

    assign write_ctrl = we && addr == CTRL && !wdata[0];
    assign write_restart = we && addr == CTRL && wdata[0];
    assign write_preset = we && addr == PRESET;
    assign write_status = we && addr == STATUS;
    assign write_code = we && addr == CODE;
    assign write_hop = we && addr == HOP_REG;
    assign write_watchdog = we && addr == WATCHDOG_REG;

    logic        hold_bit, preset_bit, fast_bit, duty_bit;
    logic [3:0]  preset_coarse;
    logic [8:0]  preset_count;
    logic signed [8:0] hop_reg;
    logic signed [15:0] hop_read;  // sign-extended for the register read
    logic [15:0] watchdog_limit;

    always_ff @(posedge hclk or negedge host_reset_n) begin
        if (!host_reset_n) begin
            hold_bit <= 1'b0;
            preset_bit <= 1'b0;
            fast_bit <= 1'b1;
            duty_bit <= 1'b1;
            preset_coarse <= 4'd8;
            preset_count <= 9'd256;
            hop_reg <= 9'sd0;
            watchdog_limit <= 16'(WATCHDOG);
        end else begin
            if (write_ctrl) {duty_bit, fast_bit, preset_bit, hold_bit} <= wdata[4:1];
            if (write_preset) {preset_coarse, preset_count} <= wdata[12:0];
            if (write_hop) begin
                if ($signed(wdata) < HOP_MIN)      hop_reg <= 9'(HOP_MIN);
                else if ($signed(wdata) > HOP_MAX) hop_reg <= 9'(HOP_MAX);
                else                               hop_reg <= $signed(wdata[8:0]);
            end
            if (write_watchdog) watchdog_limit <= (wdata < 16'(WATCHDOG_MIN)) ? 16'(WATCHDOG_MIN) : wdata;
        end
    end

    assign hop_read = hop_reg;

    // RESTART REQUEST
    logic        restart_toggle, restart_waiting, restart_idle;
    logic        waiting_preset;
    logic [12:0] waiting_code;
    logic [1:0]  restart_ack_sync;
    logic        restart_ack;

    assign restart_idle = restart_toggle == restart_ack_sync[1];

    always_ff @(posedge hclk or negedge host_reset_n) begin
        if (!host_reset_n) begin
            restart_toggle <= 1'b0;
            restart_waiting <= 1'b0;
            waiting_preset <= 1'b0;
            waiting_code <= {4'd8, 9'd256};
            restart_preset <= 1'b0;
            {restart_coarse, restart_count} <= {4'd8, 9'd256};
        end else begin
            if (write_restart && restart_idle && !restart_waiting) begin
                restart_toggle <= !restart_toggle;
                restart_preset <= preset_bit;
                {restart_coarse, restart_count} <= {preset_coarse, preset_count};
            end else if (restart_waiting && restart_idle) begin
                restart_toggle <= !restart_toggle;
                restart_preset <= waiting_preset;
                {restart_coarse, restart_count} <= waiting_code;
                restart_waiting <= 1'b0;
            end
            if (write_restart && !(restart_idle && !restart_waiting)) begin
                restart_waiting <= 1'b1;
                waiting_preset <= preset_bit;
                waiting_code <= {preset_coarse, preset_count};
            end
        end
    end

    // HOP REQUEST
    logic       hop_toggle, hop_waiting, hop_idle;
    logic signed [8:0] hop_held;
    logic [1:0] hop_ack_sync;
    logic       hop_ack;

    assign hop_idle = hop_toggle == hop_ack_sync[1];

    always_ff @(posedge hclk or negedge host_reset_n) begin
        if (!host_reset_n) begin
            hop_toggle <= 1'b0;
            hop_waiting <= 1'b0;
            hop_held <= 9'sd0;
        end else begin
            if (hop_waiting && hop_idle) begin
                hop_toggle <= !hop_toggle;
                hop_held <= hop_reg;
            end
            hop_waiting <= write_hop || (hop_waiting && !hop_idle);
        end
    end

    // STICKY CLEAR REQUEST
    // Bits as in STATUS: lost, under, over, duty_range.
    logic [3:0] clear_written, clear_waiting, clear_held;
    logic       clear_toggle, clear_idle;
    logic [1:0] clear_ack_sync;
    logic       clear_ack;

    assign clear_written = write_status ? {wdata[10], wdata[4], wdata[3], wdata[1]} : 4'b0000;
    assign clear_idle = clear_toggle == clear_ack_sync[1];

    always_ff @(posedge hclk or negedge host_reset_n) begin
        if (!host_reset_n) begin
            clear_toggle <= 1'b0;
            clear_waiting <= 4'b0000;
            clear_held <= 4'b0000;
        end else begin
            if (clear_idle && clear_waiting != 4'b0000) begin
                clear_toggle <= !clear_toggle;
                clear_held <= clear_waiting;
                clear_waiting <= clear_written;
            end else begin
                clear_waiting <= clear_waiting | clear_written;
            end
        end
    end

    // LEVELS TO THE LOOP
    logic [1:0] hold_sync, fast_sync, duty_sync;

    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n) begin
            hold_sync <= 2'b00;
            fast_sync <= 2'b11;
            duty_sync <= 2'b11;
        end else begin
            hold_sync <= {hold_sync[0], hold_bit};
            fast_sync <= {fast_sync[0], fast_bit};
            duty_sync <= {duty_sync[0], duty_bit};
        end

    assign hold = hold_sync[1];
    assign fast_enable = fast_sync[1];
    assign duty_enable = duty_sync[1];

    // LOOP SIDE OF THE REQUESTS
    // The clear is answered a cycle after the flags drop, so STATUS never shows a
    // cleared flag still set once the answer is back.
    logic [1:0] restart_sync, hop_sync, clear_sync, timeout_sync;
    logic       clear_taken, timeout, timeout_ack;

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            restart_sync <= 2'b00;
            hop_sync <= 2'b00;
            clear_sync <= 2'b00;
            timeout_sync <= 2'b00;
            restart_ack <= 1'b0;
            hop_ack <= 1'b0;
            hop_trim <= 9'sd0;
            clear_taken <= 1'b0;
            clear_ack <= 1'b0;
            timeout_ack <= 1'b0;
        end else begin
            restart_sync <= {restart_sync[0], restart_toggle};
            hop_sync <= {hop_sync[0], hop_toggle};
            clear_sync <= {clear_sync[0], clear_toggle};
            timeout_sync <= {timeout_sync[0], timeout};
            if (restart_taken) restart_ack <= restart_sync[1];
            if (hop_sync[1] != hop_ack) begin
                hop_trim <= hop_held;
                hop_ack <= hop_sync[1];
            end
            clear_taken <= clear_sync[1];
            clear_ack <= clear_taken;
            if (timeout_taken) timeout_ack <= 1'b1;
            else if (!timeout_sync[1]) timeout_ack <= 1'b0;
        end
    end

    assign restart_request = restart_sync[1] != restart_ack;
    assign timeout_request = timeout_sync[1] && !timeout_ack;
    assign {clear_duty_range, clear_over, clear_under, clear_lost} = (clear_sync[1] != clear_taken) ? clear_held : 4'b0000;

    // CODE SNAPSHOT
    // The snapshot runs without a break, so STATUS.state and DUTY stay current. The state
    // and the duty code cross inside it, beside the code of the same clk edge.
    logic        snapshot_toggle, snapshot_taken;
    logic [1:0]  snapshot_sync, snapshot_ack_sync;
    logic [20:0] snapshot, code_copy;
    logic        code_ready, snapshot_fresh;

    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n) begin
            snapshot_sync <= 2'b00;
            snapshot_taken <= 1'b0;
            snapshot <= RESET_SNAPSHOT;
        end else begin
            snapshot_sync <= {snapshot_sync[0], snapshot_toggle};
            if (snapshot_sync[1] != snapshot_taken) begin
                snapshot <= {duty, state_code, coarse, count};
                snapshot_taken <= snapshot_sync[1];
            end
        end

    // CODE reads ready once a snapshot asked for after the last write to CODE is back.
    always_ff @(posedge hclk or negedge host_reset_n)
        if (!host_reset_n) begin
            snapshot_toggle <= 1'b0;
            snapshot_ack_sync <= 2'b00;
            code_copy <= RESET_SNAPSHOT;
            code_ready <= 1'b1;
            snapshot_fresh <= 1'b1;
        end else begin
            snapshot_ack_sync <= {snapshot_ack_sync[0], snapshot_taken};
            if (snapshot_toggle == snapshot_ack_sync[1]) begin
                code_copy <= snapshot;
                snapshot_toggle <= !snapshot_toggle;
                if (snapshot_fresh) code_ready <= 1'b1;
                snapshot_fresh <= 1'b1;
            end
            if (write_code) begin
                code_ready <= 1'b0;
                snapshot_fresh <= 1'b0;
            end
        end

    // LOOP TO HOST
    logic [1:0] locked_sync, lost_sync, range_sync, under_sync, over_sync;
    logic [1:0] duty_locked_sync, duty_range_sync;

    always_ff @(posedge hclk or negedge host_reset_n) begin
        if (!host_reset_n) begin
            locked_sync <= 2'b00;
            lost_sync <= 2'b00;
            range_sync <= 2'b00;
            under_sync <= 2'b00;
            over_sync <= 2'b00;
            duty_locked_sync <= 2'b00;
            duty_range_sync <= 2'b00;
            restart_ack_sync <= 2'b00;
            hop_ack_sync <= 2'b00;
            clear_ack_sync <= 2'b00;
        end else begin
            locked_sync <= {locked_sync[0], locked};
            lost_sync <= {lost_sync[0], lost};
            range_sync <= {range_sync[0], out_of_range};
            under_sync <= {under_sync[0], under_seen};
            over_sync <= {over_sync[0], over_seen};
            duty_locked_sync <= {duty_locked_sync[0], duty_locked};
            duty_range_sync <= {duty_range_sync[0], duty_range};
            restart_ack_sync <= {restart_ack_sync[0], restart_ack};
            hop_ack_sync <= {hop_ack_sync[0], hop_ack};
            clear_ack_sync <= {clear_ack_sync[0], clear_ack};
        end
    end

    // WATCHDOG
    // A free-running toggle from clk can alias against hclk, so the heartbeat is a
    // round trip instead: hclk flips a ping, clk returns it, and each answer
    // restarts the count. A timeout holds until the loop has started its search.
    logic        ping;
    logic [1:0]  ping_sync, pong_sync, timeout_ack_sync;
    logic [15:0] silent_cycles;
    logic        answered, expired;

    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n) ping_sync <= 2'b00;
        else          ping_sync <= {ping_sync[0], ping};

    // timeout rises only while timeout_ack is low and timeout_ack changes only while
    // timeout is steady, so the clear never glitches.
    assign timeout_clear = timeout && !timeout_ack;

    assign answered = pong_sync[1] == ping;
    assign expired = !answered && silent_cycles >= watchdog_limit - 16'd1;

    always_ff @(posedge hclk or negedge host_reset_n) begin
        if (!host_reset_n) begin
            ping <= 1'b0;
            pong_sync <= 2'b00;
            timeout_ack_sync <= 2'b00;
            silent_cycles <= 16'd0;
            timeout <= 1'b0;
            watchdog_lost <= 1'b0;
        end else begin
            pong_sync <= {pong_sync[0], ping_sync[1]};
            timeout_ack_sync <= {timeout_ack_sync[0], timeout_ack};
            if (answered) begin
                ping <= !ping;
                silent_cycles <= 16'd0;
            end else if (!expired) begin
                silent_cycles <= silent_cycles + 16'd1;
            end

            if (clear_written[0]) watchdog_lost <= 1'b0;
            if (timeout && timeout_ack_sync[1]) begin
                timeout <= 1'b0;
            end else if (expired && !timeout && !timeout_ack_sync[1]) begin
                timeout <= 1'b1;
                if (locked_sync[1]) watchdog_lost <= 1'b1;
            end
        end
    end

    // READ
    // A sticky flag reads clear from the write that clears it on.
    logic [3:0] clear_pending;
    logic       locked_status, lost_status, range_status, under_status, over_status, busy;
    logic       duty_locked_status, duty_range_status;
    logic [1:0] state_status;
    logic [14:0] code_status;
    logic [5:0] duty_status;

    assign clear_pending = clear_waiting | (clear_idle ? 4'b0000 : clear_held);
    assign locked_status = locked_sync[1] && !timeout;
    assign lost_status = (lost_sync[1] && !clear_pending[0]) || watchdog_lost;
    assign under_status = under_sync[1] && !clear_pending[1];
    assign over_status = over_sync[1] && !clear_pending[2];
    assign range_status = range_sync[1];
    assign duty_locked_status = duty_locked_sync[1] && !timeout;
    assign duty_range_status = duty_range_sync[1] && !clear_pending[3];
    assign state_status = code_copy[14:13];
    assign code_status = code_copy[14:0];
    assign duty_status = code_copy[20:15];
    assign busy = restart_waiting || !restart_idle || hop_waiting || !hop_idle || timeout;

    always_comb begin
        rdata = 16'd0;
        case (addr)
            CTRL: rdata[4:1] = {duty_bit, fast_bit, preset_bit, hold_bit};
            PRESET: rdata[12:0] = {preset_coarse, preset_count};
            STATUS: rdata[10:0] = {duty_range_status, duty_locked_status, busy, state_status, timeout, over_status,
                                   under_status, range_status, lost_status, locked_status};
            CODE: rdata = {code_ready, code_status};
            HOP_REG: rdata = hop_read;
            WATCHDOG_REG: rdata = watchdog_limit;
            DUTY_REG: rdata[5:0] = duty_status;
            default: ;
        endcase
    end

endmodule

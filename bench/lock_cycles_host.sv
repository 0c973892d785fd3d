// Bench host that searches the lock code on the transistor core and then holds the codes around it.

`timescale 1ns / 1ps

module lock_cycles_host #(
    parameter int START_CYCLES = 6,  // reset code only, while the first edges run down the line
    parameter int TRIAL_CYCLES = 3,  // a trial reads the third reference cycle after its code change
    parameter int HOLD_CYCLES = 4
) (
    input  wire         ref_clk,
    input  wire         pd,           // detector flop, before the retime flop
    input  wire  [8:1]  bank,         // bank flops, before the retime flops
    output logic [3:0]  coarse,
    output wire  [63:43] unit_high,
    output wire  [42:22] unit_middle,
    output wire  [21:1] unit_low
);

    // INPUT LEVELS
    // An input between the bridge thresholds arrives as x, so each is taken as 1 only when it is
    // exactly 1.
    logic       clk_in, pd_in;
    logic [8:1] bank_in;

    always_comb begin
        clk_in = (ref_clk === 1'b1);
        pd_in = (pd === 1'b1);
        for (int k = 1; k <= 8; k++) bank_in[k] = (bank[k] === 1'b1);
    end

    // DECISION AFTER THE OVERRIDE
    logic under, over, long_decision;

    assign under = ~|bank_in;
    assign over = bank_in[1] | |(bank_in[6:1] & ~bank_in[7:2]);
    assign long_decision = over | (~under & ~pd_in);

    // SEARCH AND HOLDS
    typedef enum logic [1:0] {
        START,
        SEARCH,
        HOLD,
        DONE
    } phase_t;

    phase_t     phase = START;
    int         count = 0;
    int         trial = 0;  // 0 to 3 coarse bits 3 to 0, then 4 to 9 fine bits 5 to 0
    int         hold = 0;
    int         lock_fine = 0;
    int         hold_value = 0;
    logic [3:0] search_coarse = 4'd8;
    logic [5:0] search_fine = 6'd32;
    int         found;

    // L-2, L-1, L, L+1, then back down, so that every step is taken both ways
    localparam int HOLDS = 7;

    function automatic int hold_fine(input int index, input int center);
        case (index)
            0, 6: return center - 2;
            1, 5: return center - 1;
            3: return center + 1;
            default: return center;
        endcase
    endfunction

    // The highest code that read long sits one below the lock code.
    assign found = int'(long_decision ? search_fine : search_fine & ~6'd1) + 1;

    always @(posedge clk_in) begin
        case (phase)
            START: begin
                if (count == START_CYCLES - 1) begin
                    phase <= SEARCH;
                    count <= 0;
                end else count <= count + 1;
            end

            SEARCH: begin
                if (count != TRIAL_CYCLES - 1) count <= count + 1;
                else begin
                    count <= 0;
                    $display("trial %0d code %0d/%0d long %0d under %0d over %0d", trial, search_coarse, search_fine,
                             long_decision, under, over);
                    if (trial <= 3) begin
                        if (!long_decision) search_coarse[3 - trial] <= 1'b0;
                        if (trial != 3) search_coarse[2 - trial] <= 1'b1;
                        trial <= trial + 1;
                    end else if (trial < 9) begin
                        if (!long_decision) search_fine[9 - trial] <= 1'b0;
                        search_fine[8 - trial] <= 1'b1;
                        trial <= trial + 1;
                    end else begin
                        $display("lock_coarse = %0d", search_coarse);
                        $display("lock_fine = %0d", found);
                        lock_fine <= found;
                        if (found < 2 || found > 62) begin
                            $display("lock code out of range");
                            phase <= DONE;
                        end else begin
                            phase <= HOLD;
                            hold <= 0;
                            hold_value <= hold_fine(0, found);
                        end
                    end
                end
            end

            HOLD: begin
                if (count != HOLD_CYCLES - 1) count <= count + 1;
                else begin
                    count <= 0;
                    if (hold == HOLDS - 1) phase <= DONE;
                    else begin
                        hold <= hold + 1;
                        hold_value <= hold_fine(hold + 1, lock_fine);
                    end
                end
            end

            default: ;
        endcase
    end

    // CODE OUT
    // The Icarus shim of d_cosim hangs on a port wider than 32 bits, so the units leave in three.
    // Every output is set in the always_comb block, because the shim passed on no value that a
    // continuous assignment held from time 0 and the DAC started at coarse 0.
    logic [63:1] unit;
    int          fine;

    assign unit_high = unit[63:43];
    assign unit_middle = unit[42:22];
    assign unit_low = unit[21:1];

    always_comb begin
        coarse = search_coarse;
        fine = (phase == HOLD || (phase == DONE && lock_fine >= 2 && lock_fine <= 62)) ? hold_value : int'(search_fine);
        for (int k = 1; k <= 63; k++) unit[k] = (fine >= k);
    end

endmodule

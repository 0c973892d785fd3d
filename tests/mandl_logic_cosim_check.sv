// Check of the whole-loop host against a line whose delay falls by one step a code.

`timescale 1ns / 1ps

module mandl_logic_cosim_check #(
    parameter int WAIT_CYCLES = 32,
    parameter int LOCK_COARSE = -1,
    parameter int LOCK_FINE = 0
);

    logic        clk = 1'b0;
    logic        hclk = 1'b0;
    logic        rst_n = 1'b0;
    logic        dec = 1'b0;
    logic [8:1]  samp = 8'b01110000;
    logic [3:0]  coarse;
    wire  [63:43] unit_high;
    wire  [42:22] unit_middle;
    wire  [21:1] unit_low;
    wire         locked, lost, out_of_range, handed;
    int          boundary, cycles;

    mandl_logic_cosim #(.PRESET_STEPS(12), .WAIT_CYCLES(WAIT_CYCLES), .LOCK_COARSE(LOCK_COARSE), .LOCK_FINE(LOCK_FINE)) host (
        .clk, .rst_n, .en(1'b1), .dec, .samp, .hclk, .find_preset(1'b1), .coarse, .unit_high, .unit_middle, .unit_low,
        .locked, .lost, .out_of_range, .handed
    );

    function automatic int level();
        logic [63:1] unit;
        unit = {unit_high, unit_middle, unit_low};
        level = 24 * coarse;
        for (int k = 1; k <= 63; k++) level += unit[k];
    endfunction

    // LINE
    // Below the boundary the line is long (p8 low at the p0 edge), and the bank reads as near lock.
    always #5 clk = ~clk;
    always #5 hclk = ~hclk;

    always @(posedge clk) begin
        #1;
        dec = (level() >= boundary);
        samp = {~dec, 7'b1110000};
    end

    initial begin
        if (!$value$plusargs("boundary=%d", boundary)) $fatal(1, "give +boundary=N");
        if (!$value$plusargs("cycles=%d", cycles)) $fatal(1, "give +cycles=N");
        #0.5;
        $display("code 0 %0d handed %0d", level(), handed);
        #2 rst_n = 1'b1;
        for (int n = 1; n <= cycles; n++) begin
            @(posedge clk);
            #3;
            $display("code %0d %0d handed %0d", n, level(), handed);
        end
        $finish;
    end

endmodule

// Check of the lock-cycles host against a line whose delay falls by one step a code.

`timescale 1ns / 1ps

module lock_cycles_host_check;

    logic        ref_clk = 1'b0;
    logic        pd = 1'b0;
    logic [8:1]  bank = '0;
    logic [3:0]  coarse;
    wire  [63:43] unit_high;
    wire  [42:22] unit_middle;
    wire  [21:1] unit_low;
    int          boundary, cycles, failures = 0;
    int          codes[$];

    lock_cycles_host host (.ref_clk, .pd, .bank, .coarse, .unit_high, .unit_middle, .unit_low);

    function automatic int units();
        logic [63:1] unit;
        unit = {unit_high, unit_middle, unit_low};
        units = 0;
        for (int k = 1; k <= 63; k++) units += unit[k];
    endfunction

    // LINE
    // Codes are 24 units a coarse step. Below the boundary the line is long (p8 low at the p0
    // edge) and the bank reads P1 to P4 low and P5 to P7 high, as near lock.
    always #1.25 ref_clk = ~ref_clk;

    always @(posedge ref_clk) begin
        #0.5;
        pd = (24 * coarse + units() >= boundary);
        bank = {~pd, 7'b1110000};
    end

    initial begin
        if (!$value$plusargs("boundary=%d", boundary)) $fatal(1, "give +boundary=N");
        repeat (70) begin
            @(posedge ref_clk);
            #0.2;
            codes.push_back(24 * coarse + units());
        end
        foreach (codes[n]) $display("code %0d %0d", n, codes[n]);
        $finish;
    end

endmodule

// Written by rtl/mandl_hop_table.py from the fine law in xschem/mandl_dac.py: edit the law and run the
// script, not this file.

    // FINE LAW
    // A fine unit carries FINE_LOW_UNITS / FINE_REFERENCE_UNITS of a reference unit below coarse
    // FINE_LAW_CODE and FINE_HIGH_UNITS / FINE_REFERENCE_UNITS from it up.
    localparam int COARSE_LSB_UNITS = 24;
    localparam int FINE_LAW_CODE = 6;
    localparam int FINE_REFERENCE_UNITS = 8;
    localparam int FINE_LOW_UNITS = 7;
    localparam int FINE_HIGH_UNITS = 12;

    // COUNTER AFTER A HOP
    // By the coarse code hopped from. Coarse 15 never hops up and coarse 0 never hops down.
    function automatic logic [8:0] hop_up_entry(input logic [3:0] coarse);
        case (coarse)
            4'd0: hop_up_entry = 9'd295;
            4'd1: hop_up_entry = 9'd295;
            4'd2: hop_up_entry = 9'd295;
            4'd3: hop_up_entry = 9'd295;
            4'd4: hop_up_entry = 9'd295;
            4'd5: hop_up_entry = 9'd175;
            4'd6: hop_up_entry = 9'd383;
            4'd7: hop_up_entry = 9'd383;
            4'd8: hop_up_entry = 9'd383;
            4'd9: hop_up_entry = 9'd383;
            4'd10: hop_up_entry = 9'd383;
            4'd11: hop_up_entry = 9'd383;
            4'd12: hop_up_entry = 9'd383;
            4'd13: hop_up_entry = 9'd383;
            4'd14: hop_up_entry = 9'd383;
            4'd15: hop_up_entry = 9'd511;
        endcase
    endfunction

    function automatic logic [8:0] hop_down_entry(input logic [3:0] coarse);
        case (coarse)
            4'd0: hop_down_entry = 9'd0;
            4'd1: hop_down_entry = 9'd216;
            4'd2: hop_down_entry = 9'd216;
            4'd3: hop_down_entry = 9'd216;
            4'd4: hop_down_entry = 9'd216;
            4'd5: hop_down_entry = 9'd216;
            4'd6: hop_down_entry = 9'd216;
            4'd7: hop_down_entry = 9'd128;
            4'd8: hop_down_entry = 9'd128;
            4'd9: hop_down_entry = 9'd128;
            4'd10: hop_down_entry = 9'd128;
            4'd11: hop_down_entry = 9'd128;
            4'd12: hop_down_entry = 9'd128;
            4'd13: hop_down_entry = 9'd128;
            4'd14: hop_down_entry = 9'd128;
            4'd15: hop_down_entry = 9'd128;
        endcase
    endfunction

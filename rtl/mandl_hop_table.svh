// Written by rtl/mandl_hop_table.py from the fine law in xschem/mandl_dac.py: edit the law and run the
// script, not this file.

    // FINE LAW
    // A fine unit carries FINE_LOW_UNITS / FINE_REFERENCE_UNITS of a reference unit below coarse
    // FINE_LAW_CODE and FINE_HIGH_UNITS / FINE_REFERENCE_UNITS from it up. Coarse bits 0 to 2 carry
    // COARSE_LSB_UNITS times their weight and bit 3 carries COARSE_MSB_UNITS.
    localparam int COARSE_LSB_UNITS = 24;
    localparam int COARSE_MSB_UNITS = 169;
    localparam int FINE_LAW_CODE = 8;
    localparam int FINE_REFERENCE_UNITS = 8;
    localparam int FINE_LOW_UNITS = 8;
    localparam int FINE_HIGH_UNITS = 14;

    // COUNTER AFTER A HOP
    // By the coarse code hopped from. Coarse 15 never hops up and coarse 0 never hops down.
    function automatic logic [8:0] hop_up_entry(input logic [3:0] coarse);
        case (coarse)
            4'd0: hop_up_entry = 9'd319;
            4'd1: hop_up_entry = 9'd319;
            4'd2: hop_up_entry = 9'd319;
            4'd3: hop_up_entry = 9'd319;
            4'd4: hop_up_entry = 9'd319;
            4'd5: hop_up_entry = 9'd319;
            4'd6: hop_up_entry = 9'd319;
            4'd7: hop_up_entry = 9'd287;
            4'd8: hop_up_entry = 9'd399;
            4'd9: hop_up_entry = 9'd399;
            4'd10: hop_up_entry = 9'd399;
            4'd11: hop_up_entry = 9'd399;
            4'd12: hop_up_entry = 9'd399;
            4'd13: hop_up_entry = 9'd399;
            4'd14: hop_up_entry = 9'd399;
            4'd15: hop_up_entry = 9'd511;
        endcase
    endfunction

    function automatic logic [8:0] hop_down_entry(input logic [3:0] coarse);
        case (coarse)
            4'd0: hop_down_entry = 9'd0;
            4'd1: hop_down_entry = 9'd192;
            4'd2: hop_down_entry = 9'd192;
            4'd3: hop_down_entry = 9'd192;
            4'd4: hop_down_entry = 9'd192;
            4'd5: hop_down_entry = 9'd192;
            4'd6: hop_down_entry = 9'd192;
            4'd7: hop_down_entry = 9'd192;
            4'd8: hop_down_entry = 9'd8;
            4'd9: hop_down_entry = 9'd112;
            4'd10: hop_down_entry = 9'd112;
            4'd11: hop_down_entry = 9'd112;
            4'd12: hop_down_entry = 9'd112;
            4'd13: hop_down_entry = 9'd112;
            4'd14: hop_down_entry = 9'd112;
            4'd15: hop_down_entry = 9'd112;
        endcase
    endfunction

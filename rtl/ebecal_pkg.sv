// Ebecal shared definitions

package ebecal_pkg;

    // switching order of the units: centre out, alternating sides
    function automatic logic [3:0] seq(input logic [3:0] position);
        case (position)
            4'd0: seq = 4'd7;   4'd1: seq = 4'd8;   4'd2: seq = 4'd6;   4'd3: seq = 4'd9;
            4'd4: seq = 4'd5;   4'd5: seq = 4'd10;  4'd6: seq = 4'd4;   4'd7: seq = 4'd11;
            4'd8: seq = 4'd3;   4'd9: seq = 4'd12;  4'd10: seq = 4'd2;  4'd11: seq = 4'd13;
            4'd12: seq = 4'd1;  4'd13: seq = 4'd14; default: seq = 4'd0;
        endcase
    endfunction

endpackage

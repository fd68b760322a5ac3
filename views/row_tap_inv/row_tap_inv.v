// row_tap_inv functional model, written by lineslice from its topology and the typ Liberty
`timescale 1ns/1ps

`ifndef LINESLICE_ROW_TAP_INV_V
`define LINESLICE_ROW_TAP_INV_V
module row_tap_inv (IN, N1, OUT, CK1, CK2, CK3);
    input IN;
    output N1;
    output OUT;
    input CK1;
    input CK2;
    input CK3;
    assign N1 = ~IN;
    assign OUT = IN;

    specify
        (IN => N1) = (0.0643, 0.0561);
        (IN => OUT) = (0.1229, 0.1342);
    endspecify
endmodule
`endif

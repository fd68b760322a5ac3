// inv_1_x3 functional model, written by lineslice from its topology and the typ Liberty
`timescale 1ns/1ps

`ifndef LINESLICE_INV_1_X3_V
`define LINESLICE_INV_1_X3_V
module inv_1_x3 (A0, Y0, A1, Y1, A2, Y2, CK1, CK2, CK3);
    input A0;
    output Y0;
    input A1;
    output Y1;
    input A2;
    output Y2;
    input CK1;
    input CK2;
    input CK3;
    assign Y0 = ~A0;
    assign Y1 = ~A1;
    assign Y2 = ~A2;

    specify
        (A0 => Y0) = (0.0554, 0.0490);
        (A1 => Y1) = (0.0554, 0.0490);
        (A2 => Y2) = (0.0554, 0.0490);
    endspecify
endmodule
`endif

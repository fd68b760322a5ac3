// inv_1 functional model, written by lineslice from its topology and the typ Liberty
`timescale 1ns/1ps

`ifndef LINESLICE_INV_1_V
`define LINESLICE_INV_1_V
module inv_1 (A, Y, CK1, CK2, CK3);
    input A;
    output Y;
    input CK1;
    input CK2;
    input CK3;
    assign Y = ~A;

    specify
        (A => Y) = (0.0554, 0.0490);
    endspecify
endmodule
`endif

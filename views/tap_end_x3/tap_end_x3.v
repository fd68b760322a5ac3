// tap_end_x3 functional model, written by lineslice from its topology and the typ Liberty
`timescale 1ns/1ps

`ifndef LINESLICE_TAP_END_X3_V
`define LINESLICE_TAP_END_X3_V
module tap_end_x3 (D0, D1, D2, CK1, CK2, CK3);
    input D0;
    input D1;
    input D2;
    input CK1;
    input CK2;
    input CK3;
endmodule
`endif

// tap_end functional model, written by lineslice from its topology and the typ Liberty
`timescale 1ns/1ps

`ifndef LINESLICE_TAP_END_V
`define LINESLICE_TAP_END_V
module tap_end (D, CK1, CK2, CK3);
    input D;
    input CK1;
    input CK2;
    input CK3;
endmodule
`endif

// clkdrv3_x3 functional model, written by lineslice from its topology and the typ Liberty
`timescale 1ns/1ps

`ifndef LINESLICE_CLKDRV3_X3_V
`define LINESLICE_CLKDRV3_X3_V
module clkdrv3_x3 (D0, D1, D2, PH1, PH2, PH3, CK1, CK2, CK3);
    input D0;
    input D1;
    input D2;
    input PH1;
    input PH2;
    input PH3;
    output CK1;
    output CK2;
    output CK3;
    assign CK1 = PH1;
    assign CK2 = PH2;
    assign CK3 = PH3;

    specify
        (PH1 => CK1) = (0.0560, 0.0657);
        (PH2 => CK2) = (0.0566, 0.0664);
        (PH3 => CK3) = (0.0565, 0.0663);
    endspecify
endmodule
`endif

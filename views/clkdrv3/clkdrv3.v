// clkdrv3 functional model, written by lineslice from its topology and the typ Liberty
`timescale 1ns/1ps

`ifndef LINESLICE_CLKDRV3_V
`define LINESLICE_CLKDRV3_V
module clkdrv3 (D, PH1, PH2, PH3, CK1, CK2, CK3);
    input D;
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
        (PH1 => CK1) = (0.0576, 0.0675);
        (PH2 => CK2) = (0.0580, 0.0679);
        (PH3 => CK3) = (0.0579, 0.0678);
    endspecify
endmodule
`endif

// row_tap_clkdrv3 functional model, written by lineslice from its topology and the typ Liberty
`timescale 1ns/1ps

`ifndef LINESLICE_ROW_TAP_CLKDRV3_V
`define LINESLICE_ROW_TAP_CLKDRV3_V
module row_tap_clkdrv3 (IN, PH1, PH2, PH3, OUT, CK1, CK2, CK3);
    input IN;
    input PH1;
    input PH2;
    input PH3;
    output OUT;
    output CK1;
    output CK2;
    output CK3;
    assign OUT = ~IN;
    assign CK1 = PH1;
    assign CK2 = PH2;
    assign CK3 = PH3;

    specify
        (IN => OUT) = (0.0579, 0.0510);
        (PH1 => CK1) = (0.0585, 0.0685);
        (PH2 => CK2) = (0.0592, 0.0691);
        (PH3 => CK3) = (0.0589, 0.0689);
    endspecify
endmodule
`endif

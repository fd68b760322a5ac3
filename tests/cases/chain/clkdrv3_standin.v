// clkdrv3 stand-in for the chain check until the driver slice has a model of its own
`timescale 1ns/1ps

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
endmodule

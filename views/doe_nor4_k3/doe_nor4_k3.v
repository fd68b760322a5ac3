// doe_nor4_k3 functional model, written by lineslice from its topology and the typ Liberty
`timescale 1ns/1ps

`ifndef LINESLICE_DOE_NOR4_K3_V
`define LINESLICE_DOE_NOR4_K3_V
module doe_nor4_k3 (A, B, C, D, CK, Y, CK1, CK2, CK3);
    input A;
    input B;
    input C;
    input D;
    input CK;
    output Y;
    input CK1;
    input CK2;
    input CK3;

    // a data input that falls while the clock is high leaves the node discharged
    reg dynamic;

    always @(CK or A or B or C or D)
        if (!CK)
            dynamic <= 1'b1;
        else if (A|B|C|D)
            dynamic <= 1'b0;

    assign Y = CK & dynamic;

    specify
        (A => Y) = (0.2600, 0.2600);
        (B => Y) = (0.2600, 0.2600);
        (C => Y) = (0.2600, 0.2600);
        (CK => Y) = (0.1037, 0.3077);
        (D => Y) = (0.2610, 0.2610);
    endspecify
endmodule
`endif

// doe_nor4_k3_x3 functional model, written by lineslice from its topology and the typ Liberty
`timescale 1ns/1ps

`ifndef LINESLICE_DOE_NOR4_K3_X3_V
`define LINESLICE_DOE_NOR4_K3_X3_V
module doe_nor4_k3_x3 (A0, B0, C0, D0, CK_0, Y0, A1, B1, C1, D1, CK_1, Y1, A2, B2, C2, D2, CK_2, Y2, CK1, CK2, CK3);
    input A0;
    input B0;
    input C0;
    input D0;
    input CK_0;
    output Y0;
    input A1;
    input B1;
    input C1;
    input D1;
    input CK_1;
    output Y1;
    input A2;
    input B2;
    input C2;
    input D2;
    input CK_2;
    output Y2;
    input CK1;
    input CK2;
    input CK3;

    // a data input that falls while the clock is high leaves the node discharged
    reg X0_dynamic;
    reg X1_dynamic;
    reg X2_dynamic;

    always @(CK_0 or A0 or B0 or C0 or D0)
        if (!CK_0)
            X0_dynamic <= 1'b1;
        else if (A0|B0|C0|D0)
            X0_dynamic <= 1'b0;

    always @(CK_1 or A1 or B1 or C1 or D1)
        if (!CK_1)
            X1_dynamic <= 1'b1;
        else if (A1|B1|C1|D1)
            X1_dynamic <= 1'b0;

    always @(CK_2 or A2 or B2 or C2 or D2)
        if (!CK_2)
            X2_dynamic <= 1'b1;
        else if (A2|B2|C2|D2)
            X2_dynamic <= 1'b0;

    assign Y0 = CK_0&X0_dynamic;
    assign Y1 = CK_1&X1_dynamic;
    assign Y2 = CK_2&X2_dynamic;

    specify
        (A0 => Y0) = (0.2600, 0.2600);
        (B0 => Y0) = (0.2600, 0.2600);
        (C0 => Y0) = (0.2600, 0.2600);
        (CK_0 => Y0) = (0.1037, 0.3077);
        (D0 => Y0) = (0.2610, 0.2610);
        (A1 => Y1) = (0.2600, 0.2600);
        (B1 => Y1) = (0.2600, 0.2600);
        (C1 => Y1) = (0.2600, 0.2600);
        (CK_1 => Y1) = (0.1037, 0.3077);
        (D1 => Y1) = (0.2610, 0.2610);
        (A2 => Y2) = (0.2600, 0.2600);
        (B2 => Y2) = (0.2600, 0.2600);
        (C2 => Y2) = (0.2600, 0.2600);
        (CK_2 => Y2) = (0.1037, 0.3077);
        (D2 => Y2) = (0.2610, 0.2610);
    endspecify
endmodule
`endif

// dom_or4_k3_x3 functional model, written by lineslice from its topology and the typ Liberty
`timescale 1ns/1ps

`ifndef LINESLICE_DOM_OR4_K3_X3_V
`define LINESLICE_DOM_OR4_K3_X3_V
module dom_or4_k3_x3 (A0, B0, C0, D0, CK_0, Y0, A1, B1, C1, D1, CK_1, Y1, A2, B2, C2, D2, CK_2, Y2, CK1, CK2, CK3);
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
    assign Y0 = CK_0&(A0|B0|C0|D0);
    assign Y1 = CK_1&(A1|B1|C1|D1);
    assign Y2 = CK_2&(A2|B2|C2|D2);

    specify
        (A0 => Y0) = (0.0900, 0.0900);
        (B0 => Y0) = (0.0900, 0.0900);
        (C0 => Y0) = (0.0900, 0.0900);
        (CK_0 => Y0) = (0.0929, 0.2840);
        (D0 => Y0) = (0.0900, 0.0900);
        (A1 => Y1) = (0.0899, 0.0899);
        (B1 => Y1) = (0.0900, 0.0900);
        (C1 => Y1) = (0.0900, 0.0900);
        (CK_1 => Y1) = (0.0929, 0.2839);
        (D1 => Y1) = (0.0900, 0.0900);
        (A2 => Y2) = (0.0899, 0.0899);
        (B2 => Y2) = (0.0899, 0.0899);
        (C2 => Y2) = (0.0899, 0.0899);
        (CK_2 => Y2) = (0.0929, 0.2839);
        (D2 => Y2) = (0.0899, 0.0899);
    endspecify
endmodule
`endif

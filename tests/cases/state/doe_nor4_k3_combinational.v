// doe_nor4_k3 as the combinational function, which does not hold the dynamic node
`timescale 1ns/1ps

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
    assign Y = CK & ~(A|B|C|D);
endmodule

// dom_or4_k3 model cut short, for the state check's failing case
`timescale 1ns/1ps

module dom_or4_k3 (A, B, C, D, CK, Y, CK1, CK2, CK3);
    input A;
    output Y;
    assign Y = CK &

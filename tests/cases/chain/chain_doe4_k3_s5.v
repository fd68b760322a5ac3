// chain_doe4_k3_s5 in the form that chain gives, a test input of the chain check rather than chain's output
`timescale 1ns/1ps

module chain_doe4_k3_s5 (IN, OUT, PH1, PH2, PH3);
    input IN;
    output OUT;
    input PH1;
    input PH2;
    input PH3;

    wire CK1, CK2, CK3;
    wire N1, N2, N3, N4, N6;

    tap_end X0 (.D(IN), .CK1(CK1), .CK2(CK2), .CK3(CK3));
    clkdrv3 X1 (.D(IN), .PH1(PH1), .PH2(PH2), .PH3(PH3), .CK1(CK1), .CK2(CK2), .CK3(CK3));
    doe_nor4_k3 X2 (.A(IN), .B(1'b0), .C(1'b0), .D(1'b0), .CK(CK2), .Y(N1), .CK1(CK1), .CK2(CK2), .CK3(CK3));
    doe_nor4_k3 X3 (.A(N1), .B(1'b0), .C(1'b0), .D(1'b0), .CK(CK3), .Y(N2), .CK1(CK1), .CK2(CK2), .CK3(CK3));
    doe_nor4_k3 X4 (.A(N2), .B(1'b0), .C(1'b0), .D(1'b0), .CK(CK1), .Y(N3), .CK1(CK1), .CK2(CK2), .CK3(CK3));
    tap_end X5 (.D(N3), .CK1(CK1), .CK2(CK2), .CK3(CK3));
    doe_nor4_k3 X6 (.A(N3), .B(1'b0), .C(1'b0), .D(1'b0), .CK(CK2), .Y(N4), .CK1(CK1), .CK2(CK2), .CK3(CK3));
    doe_nor4_k3 X7 (.A(N4), .B(1'b0), .C(1'b0), .D(1'b0), .CK(CK3), .Y(OUT), .CK1(CK1), .CK2(CK2), .CK3(CK3));
    doe_nor4_k3 X8 (.A(OUT), .B(1'b0), .C(1'b0), .D(1'b0), .CK(CK1), .Y(N6), .CK1(CK1), .CK2(CK2), .CK3(CK3));
    tap_end X9 (.D(N6), .CK1(CK1), .CK2(CK2), .CK3(CK3));
endmodule

// chain_doe4_k3_s16 structural model, written by lineslice from its placement
`timescale 1ns/1ps

`ifndef LINESLICE_CHAIN_DOE4_K3_S16_V
`define LINESLICE_CHAIN_DOE4_K3_S16_V
module chain_doe4_k3_s16 (IN, OUT, PH1, PH2, PH3);
    input IN;
    output OUT;
    input PH1;
    input PH2;
    input PH3;
    wire CK1;
    wire CK2;
    wire CK3;
    wire N1;
    wire N2;
    wire N3;
    wire N4;
    wire N5;
    wire N6;
    wire N7;
    wire N8;
    wire N9;
    wire N10;
    wire N11;
    wire N12;
    wire N13;
    wire N14;
    wire N15;
    wire N17;

    tap_end X0 (.D(IN), .CK1(CK1), .CK2(CK2), .CK3(CK3));
    clkdrv3 X1 (.D(IN), .PH1(PH1), .PH2(PH2), .PH3(PH3), .CK1(CK1), .CK2(CK2), .CK3(CK3));
    doe_nor4_k3 X2 (.A(IN), .B(1'b0), .C(1'b0), .D(1'b0), .CK(CK2), .Y(N1), .CK1(CK1), .CK2(CK2), .CK3(CK3));
    doe_nor4_k3 X3 (.A(N1), .B(1'b0), .C(1'b0), .D(1'b0), .CK(CK3), .Y(N2), .CK1(CK1), .CK2(CK2), .CK3(CK3));
    doe_nor4_k3 X4 (.A(N2), .B(1'b0), .C(1'b0), .D(1'b0), .CK(CK1), .Y(N3), .CK1(CK1), .CK2(CK2), .CK3(CK3));
    tap_end X5 (.D(N3), .CK1(CK1), .CK2(CK2), .CK3(CK3));
    doe_nor4_k3 X6 (.A(N3), .B(1'b0), .C(1'b0), .D(1'b0), .CK(CK2), .Y(N4), .CK1(CK1), .CK2(CK2), .CK3(CK3));
    doe_nor4_k3 X7 (.A(N4), .B(1'b0), .C(1'b0), .D(1'b0), .CK(CK3), .Y(N5), .CK1(CK1), .CK2(CK2), .CK3(CK3));
    doe_nor4_k3 X8 (.A(N5), .B(1'b0), .C(1'b0), .D(1'b0), .CK(CK1), .Y(N6), .CK1(CK1), .CK2(CK2), .CK3(CK3));
    tap_end X9 (.D(N6), .CK1(CK1), .CK2(CK2), .CK3(CK3));
    doe_nor4_k3 X10 (.A(N6), .B(1'b0), .C(1'b0), .D(1'b0), .CK(CK2), .Y(N7), .CK1(CK1), .CK2(CK2), .CK3(CK3));
    doe_nor4_k3 X11 (.A(N7), .B(1'b0), .C(1'b0), .D(1'b0), .CK(CK3), .Y(N8), .CK1(CK1), .CK2(CK2), .CK3(CK3));
    doe_nor4_k3 X12 (.A(N8), .B(1'b0), .C(1'b0), .D(1'b0), .CK(CK1), .Y(N9), .CK1(CK1), .CK2(CK2), .CK3(CK3));
    tap_end X13 (.D(N9), .CK1(CK1), .CK2(CK2), .CK3(CK3));
    doe_nor4_k3 X14 (.A(N9), .B(1'b0), .C(1'b0), .D(1'b0), .CK(CK2), .Y(N10), .CK1(CK1), .CK2(CK2), .CK3(CK3));
    doe_nor4_k3 X15 (.A(N10), .B(1'b0), .C(1'b0), .D(1'b0), .CK(CK3), .Y(N11), .CK1(CK1), .CK2(CK2), .CK3(CK3));
    doe_nor4_k3 X16 (.A(N11), .B(1'b0), .C(1'b0), .D(1'b0), .CK(CK1), .Y(N12), .CK1(CK1), .CK2(CK2), .CK3(CK3));
    tap_end X17 (.D(N12), .CK1(CK1), .CK2(CK2), .CK3(CK3));
    doe_nor4_k3 X18 (.A(N12), .B(1'b0), .C(1'b0), .D(1'b0), .CK(CK2), .Y(N13), .CK1(CK1), .CK2(CK2), .CK3(CK3));
    doe_nor4_k3 X19 (.A(N13), .B(1'b0), .C(1'b0), .D(1'b0), .CK(CK3), .Y(N14), .CK1(CK1), .CK2(CK2), .CK3(CK3));
    doe_nor4_k3 X20 (.A(N14), .B(1'b0), .C(1'b0), .D(1'b0), .CK(CK1), .Y(N15), .CK1(CK1), .CK2(CK2), .CK3(CK3));
    tap_end X21 (.D(N15), .CK1(CK1), .CK2(CK2), .CK3(CK3));
    doe_nor4_k3 X22 (.A(N15), .B(1'b0), .C(1'b0), .D(1'b0), .CK(CK2), .Y(OUT), .CK1(CK1), .CK2(CK2), .CK3(CK3));
    doe_nor4_k3 X23 (.A(OUT), .B(1'b0), .C(1'b0), .D(1'b0), .CK(CK3), .Y(N17), .CK1(CK1), .CK2(CK2), .CK3(CK3));
    tap_end X24 (.D(N17), .CK1(CK1), .CK2(CK2), .CK3(CK3));
endmodule
`endif

// row_tap_dom functional model, written by lineslice from its topology and the typ Liberty
`timescale 1ns/1ps

`ifndef LINESLICE_ROW_TAP_DOM_V
`define LINESLICE_ROW_TAP_DOM_V
module row_tap_dom (IN, B, C, D, CK, N1, OUT, CK1, CK2, CK3);
    input IN;
    input B;
    input C;
    input D;
    input CK;
    output N1;
    output OUT;
    input CK1;
    input CK2;
    input CK3;

    // a data input that falls while the clock is high leaves the node discharged
    reg X1_dynamic;

    always @(CK or IN or B or C or D)
        if (!CK)
            X1_dynamic <= 1'b1;
        else if (IN|B|C|D)
            X1_dynamic <= 1'b0;

    assign N1 = ~X1_dynamic;
    assign OUT = X1_dynamic;

    specify
        (B => N1) = (0.0948, 0.0948);
        (C => N1) = (0.0948, 0.0948);
        (CK => N1) = (0.0977, 0.2953);
        (D => N1) = (0.0948, 0.0948);
        (IN => N1) = (0.0948, 0.0948);
        (B => OUT) = (0.1511, 0.1511);
        (C => OUT) = (0.1511, 0.1511);
        (CK => OUT) = (0.3791, 0.1540);
        (D => OUT) = (0.1511, 0.1511);
        (IN => OUT) = (0.1510, 0.1510);
    endspecify
endmodule
`endif

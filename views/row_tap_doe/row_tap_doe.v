// row_tap_doe functional model, written by lineslice from its topology and the typ Liberty
`timescale 1ns/1ps

`ifndef LINESLICE_ROW_TAP_DOE_V
`define LINESLICE_ROW_TAP_DOE_V
module row_tap_doe (IN, B_1, C_1, D_1, CK, N1, B_2, C_2, D_2, N2, OUT, CK1, CK2, CK3);
    input IN;
    input B_1;
    input C_1;
    input D_1;
    input CK;
    output N1;
    input B_2;
    input C_2;
    input D_2;
    output N2;
    output OUT;
    input CK1;
    input CK2;
    input CK3;

    // a data input that falls while the clock is high leaves the node discharged
    reg X1_dynamic;
    reg X2_dynamic;

    always @(CK or IN or B_1 or C_1 or D_1)
        if (!CK)
            X1_dynamic <= 1'b1;
        else if (IN|B_1|C_1|D_1)
            X1_dynamic <= 1'b0;

    always @(CK or X1_dynamic or B_2 or C_2 or D_2)
        if (!CK)
            X2_dynamic <= 1'b1;
        else if (~X1_dynamic|B_2|C_2|D_2)
            X2_dynamic <= 1'b0;

    assign N1 = ~X1_dynamic;
    assign N2 = CK&X2_dynamic;
    assign OUT = ~(CK&X2_dynamic);

    specify
        (B_1 => N1) = (0.0931, 0.0931);
        (CK => N1) = (0.0959, 0.2928);
        (C_1 => N1) = (0.0931, 0.0931);
        (D_1 => N1) = (0.0931, 0.0931);
        (IN => N1) = (0.0930, 0.0930);
        (B_1 => N2) = (0.3687, 0.3687);
        (B_2 => N2) = (0.2704, 0.2704);
        (CK => N2) = (0.1080, 0.3181);
        (C_1 => N2) = (0.3687, 0.3687);
        (C_2 => N2) = (0.2704, 0.2704);
        (D_1 => N2) = (0.3687, 0.3687);
        (D_2 => N2) = (0.2714, 0.2714);
        (IN => N2) = (0.3687, 0.3687);
        (B_1 => OUT) = (0.4496, 0.4496);
        (B_2 => OUT) = (0.3513, 0.3513);
        (CK => OUT) = (0.3986, 0.1628);
        (C_1 => OUT) = (0.4496, 0.4496);
        (C_2 => OUT) = (0.3513, 0.3513);
        (D_1 => OUT) = (0.4496, 0.4496);
        (D_2 => OUT) = (0.3523, 0.3523);
        (IN => OUT) = (0.4496, 0.4496);
    endspecify
endmodule
`endif

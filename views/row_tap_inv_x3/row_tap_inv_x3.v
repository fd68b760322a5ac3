// row_tap_inv_x3 functional model, written by lineslice from its topology and the typ Liberty
`timescale 1ns/1ps

`ifndef LINESLICE_ROW_TAP_INV_X3_V
`define LINESLICE_ROW_TAP_INV_X3_V
module row_tap_inv_x3 (IN0, N1_0, OUT0, IN1, N1_1, OUT1, IN2, N1_2, OUT2, CK1, CK2, CK3);
    input IN0;
    output N1_0;
    output OUT0;
    input IN1;
    output N1_1;
    output OUT1;
    input IN2;
    output N1_2;
    output OUT2;
    input CK1;
    input CK2;
    input CK3;
    assign N1_0 = ~IN0;
    assign OUT0 = IN0;
    assign N1_1 = ~IN1;
    assign OUT1 = IN1;
    assign N1_2 = ~IN2;
    assign OUT2 = IN2;

    specify
        (IN0 => N1_0) = (0.0643, 0.0561);
        (IN0 => OUT0) = (0.1229, 0.1342);
        (IN1 => N1_1) = (0.0643, 0.0561);
        (IN1 => OUT1) = (0.1229, 0.1342);
        (IN2 => N1_2) = (0.0643, 0.0561);
        (IN2 => OUT2) = (0.1229, 0.1342);
    endspecify
endmodule
`endif

// cml_bufef_1 CML buffer with level-1 outputs
// charlib writes the timescale and the specify block from lib/cml_tt.lib
`timescale 1ns/1fs
module cml_bufef_1 (
    input  A,
    input  A_N,
    output Y,
    output Y_N
);

    assign Y = A;
    assign Y_N = A_N;

    specify
        (A => Y) = (0.00410, 0.00513);
        (A_N => Y) = (0.00410, 0.00513);
        (A => Y_N) = (0.00408, 0.00512);
        (A_N => Y_N) = (0.00408, 0.00512);
    endspecify

endmodule

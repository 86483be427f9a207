// cml_buf_1 CML buffer
// charlib writes the timescale and the specify block from lib/cml_tt.lib
`timescale 1ns/1fs
module cml_buf_1 (
    input  A,
    input  A_N,
    output Y,
    output Y_N
);

    assign Y = A;
    assign Y_N = A_N;

    specify
        (A => Y) = (0.00416, 0.00472);
        (A_N => Y) = (0.00416, 0.00472);
        (A => Y_N) = (0.00413, 0.00470);
        (A_N => Y_N) = (0.00413, 0.00470);
    endspecify

endmodule

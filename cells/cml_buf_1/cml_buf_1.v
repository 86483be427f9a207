// cml_buf_1 CML buffer
module cml_buf_1 (
    input  A,
    input  A_N,
    output Y,
    output Y_N
);

    assign Y = A;
    assign Y_N = A_N;

endmodule

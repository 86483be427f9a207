// cml_bufef_1 CML buffer with level-1 outputs
module cml_bufef_1 (
    input  A,
    input  A_N,
    output Y,
    output Y_N
);

    assign Y = A;
    assign Y_N = A_N;

endmodule

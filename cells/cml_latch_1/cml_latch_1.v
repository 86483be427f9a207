// cml_latch_1 CML D latch, transparent while CLK is high
module cml_latch_1 (
    input      D,
    input      D_N,
    input      CLK,
    input      CLK_N,
    output reg Q,
    output reg Q_N
);

    // CLK_N is the complement of CLK, so CLK alone opens the latch
    always @*
        if (CLK) begin
            Q = D;
            Q_N = D_N;
        end

endmodule

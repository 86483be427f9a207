// cml_latch_1 CML D latch, transparent while CLK is high
// charlib writes the timescale and the specify block from lib/cml_tt.lib
`timescale 1ns/1fs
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

    specify
        (posedge CLK => (Q +: D)) = (0.00800, 0.00959);
        (negedge CLK_N => (Q +: D)) = (0.00800, 0.00959);
        (D => Q) = (0.00770, 0.00706);
        (D_N => Q) = (0.00770, 0.00706);
        (posedge CLK => (Q_N +: D)) = (0.00821, 0.00969);
        (negedge CLK_N => (Q_N +: D)) = (0.00821, 0.00969);
        (D => Q_N) = (0.00781, 0.00715);
        (D_N => Q_N) = (0.00781, 0.00715);
        $setuphold(negedge CLK, posedge D, 0.00914, 0.00289);
        $setuphold(negedge CLK, negedge D, 0.01188, 0.00328);
        $setuphold(negedge CLK, posedge D_N, 0.01188, 0.00328);
        $setuphold(negedge CLK, negedge D_N, 0.00914, 0.00289);
    endspecify

endmodule

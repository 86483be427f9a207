// cml_bias_1 row bias: VB, VCC and VEE only, so no logic
module cml_bias_1 ();
endmodule

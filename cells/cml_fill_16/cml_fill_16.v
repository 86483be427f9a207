// cml_fill_16 filler: VB, VCC and VEE only, so no logic
module cml_fill_16 ();
endmodule

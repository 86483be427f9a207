// cml_fill_8 filler: VB, VCC and VEE only, so no logic
module cml_fill_8 ();
endmodule

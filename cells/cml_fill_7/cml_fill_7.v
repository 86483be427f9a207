// cml_fill_7 filler: VB, VCC and VEE only, so no logic
module cml_fill_7 ();
endmodule

// cml_fill_5 filler: VB, VCC and VEE only, so no logic
module cml_fill_5 ();
endmodule

// cml_fill_4 filler: VB, VCC and VEE only, so no logic
module cml_fill_4 ();
endmodule

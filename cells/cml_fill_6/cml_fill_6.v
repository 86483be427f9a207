// cml_fill_6 filler: VB, VCC and VEE only, so no logic
module cml_fill_6 ();
endmodule

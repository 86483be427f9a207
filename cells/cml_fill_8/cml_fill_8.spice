* cml_fill_8 filler of 8 sites, with no device
.subckt cml_fill_8 VB VCC VEE
.ends cml_fill_8

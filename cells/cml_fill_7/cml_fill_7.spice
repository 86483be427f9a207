* cml_fill_7 filler of 7 sites, with no device
.subckt cml_fill_7 VB VCC VEE
.ends cml_fill_7

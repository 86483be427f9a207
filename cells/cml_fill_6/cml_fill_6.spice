* cml_fill_6 filler of 6 sites, with no device
.subckt cml_fill_6 VB VCC VEE
.ends cml_fill_6

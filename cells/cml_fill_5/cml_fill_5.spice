* cml_fill_5 filler of 5 sites, with no device
.subckt cml_fill_5 VB VCC VEE
.ends cml_fill_5

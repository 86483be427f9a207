* cml_fill_4 filler of 4 sites, with no device
.subckt cml_fill_4 VB VCC VEE
.ends cml_fill_4

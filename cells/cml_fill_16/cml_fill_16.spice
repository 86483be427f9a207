* cml_fill_16 filler of 16 sites, with no device
.subckt cml_fill_16 VB VCC VEE
.ends cml_fill_16

VERSION 5.8 ;
DIVIDERCHAR "/" ;
BUSBITCHARS "[]" ;
DESIGN grid_no_vias ;
UNITS DISTANCE MICRONS 1000 ;
DIEAREA ( 0 0 ) ( 38400 70080 ) ;
ROW ROW_0 cml_site 4800 4800 N DO 60 BY 1 STEP 480 0 ;
ROW ROW_1 cml_site 4800 35040 FS DO 60 BY 1 STEP 480 0 ;
SPECIALNETS 2 ;
    - VCC ( * VCC ) + USE POWER
      + ROUTED TopMetal1 0 + SHAPE STRIPE ( 27600 35040 ) feed_topvia2
      NEW TopMetal2 11800 + SHAPE STRIPE ( 27600 3800 ) ( 27600 66280 )
      NEW Metal1 0 + SHAPE STRIPE ( 10080 35040 ) strap_via1
      NEW Metal2 0 + SHAPE STRIPE ( 10080 35040 ) strap_via2
      NEW Metal3 0 + SHAPE STRIPE ( 10080 35040 ) strap_via3
      NEW Metal4 0 + SHAPE STRIPE ( 10080 35040 ) strap_via4
      NEW Metal5 0 + SHAPE STRIPE ( 10080 35040 ) strap_topvia1
      NEW Metal1 0 + SHAPE STRIPE ( 15840 35040 ) strap_via1
      NEW Metal2 0 + SHAPE STRIPE ( 15840 35040 ) strap_via2
      NEW Metal3 0 + SHAPE STRIPE ( 15840 35040 ) strap_via3
      NEW Metal4 0 + SHAPE STRIPE ( 15840 35040 ) strap_via4
      NEW Metal5 0 + SHAPE STRIPE ( 15840 35040 ) strap_topvia1
      NEW Metal1 0 + SHAPE STRIPE ( 27840 35040 ) strap_via1
      NEW Metal2 0 + SHAPE STRIPE ( 27840 35040 ) strap_via2
      NEW Metal3 0 + SHAPE STRIPE ( 27840 35040 ) strap_via3
      NEW Metal4 0 + SHAPE STRIPE ( 27840 35040 ) strap_via4
      NEW Metal5 0 + SHAPE STRIPE ( 27840 35040 ) strap_topvia1 ;
    - VEE ( * VEE ) + USE GROUND
      + ROUTED TopMetal1 0 + SHAPE STRIPE ( 10800 4800 ) feed_topvia2
      NEW TopMetal1 0 + SHAPE STRIPE ( 10800 65280 ) feed_topvia2
      NEW TopMetal2 11800 + SHAPE STRIPE ( 10800 3800 ) ( 10800 66280 )
      NEW Metal1 0 + SHAPE STRIPE ( 10560 4800 ) strap_via1
      NEW Metal2 0 + SHAPE STRIPE ( 10560 4800 ) strap_via2
      NEW Metal3 0 + SHAPE STRIPE ( 10560 4800 ) strap_via3
      NEW Metal4 0 + SHAPE STRIPE ( 10560 4800 ) strap_via4
      NEW Metal5 0 + SHAPE STRIPE ( 10560 4800 ) strap_topvia1
      NEW Metal1 0 + SHAPE STRIPE ( 22560 4800 ) strap_via1
      NEW Metal2 0 + SHAPE STRIPE ( 22560 4800 ) strap_via2
      NEW Metal3 0 + SHAPE STRIPE ( 22560 4800 ) strap_via3
      NEW Metal4 0 + SHAPE STRIPE ( 22560 4800 ) strap_via4
      NEW Metal5 0 + SHAPE STRIPE ( 22560 4800 ) strap_topvia1
      NEW Metal1 0 + SHAPE STRIPE ( 28320 4800 ) strap_via1
      NEW Metal2 0 + SHAPE STRIPE ( 28320 4800 ) strap_via2
      NEW Metal3 0 + SHAPE STRIPE ( 28320 4800 ) strap_via3
      NEW Metal4 0 + SHAPE STRIPE ( 28320 4800 ) strap_via4
      NEW Metal5 0 + SHAPE STRIPE ( 28320 4800 ) strap_topvia1
      NEW Metal1 0 + SHAPE STRIPE ( 10560 65280 ) strap_via1
      NEW Metal2 0 + SHAPE STRIPE ( 10560 65280 ) strap_via2
      NEW Metal3 0 + SHAPE STRIPE ( 10560 65280 ) strap_via3
      NEW Metal4 0 + SHAPE STRIPE ( 10560 65280 ) strap_via4
      NEW Metal5 0 + SHAPE STRIPE ( 10560 65280 ) strap_topvia1
      NEW Metal1 0 + SHAPE STRIPE ( 22560 65280 ) strap_via1
      NEW Metal2 0 + SHAPE STRIPE ( 22560 65280 ) strap_via2
      NEW Metal3 0 + SHAPE STRIPE ( 22560 65280 ) strap_via3
      NEW Metal4 0 + SHAPE STRIPE ( 22560 65280 ) strap_via4
      NEW Metal5 0 + SHAPE STRIPE ( 22560 65280 ) strap_topvia1
      NEW Metal1 0 + SHAPE STRIPE ( 27840 65280 ) strap_via1
      NEW Metal2 0 + SHAPE STRIPE ( 27840 65280 ) strap_via2
      NEW Metal3 0 + SHAPE STRIPE ( 27840 65280 ) strap_via3
      NEW Metal4 0 + SHAPE STRIPE ( 27840 65280 ) strap_via4
      NEW Metal5 0 + SHAPE STRIPE ( 27840 65280 ) strap_topvia1 ;
END SPECIALNETS
END DESIGN

VERSION 5.8 ;
DIVIDERCHAR "/" ;
BUSBITCHARS "[]" ;
DESIGN grid_undefined_via ;
UNITS DISTANCE MICRONS 1000 ;
DIEAREA ( 0 0 ) ( 38400 70080 ) ;
ROW ROW_0 cml_site 4800 4800 N DO 60 BY 1 STEP 480 0 ;
ROW ROW_1 cml_site 4800 35040 FS DO 60 BY 1 STEP 480 0 ;
VIAS 6 ;
    - strap_via1 + RECT Via1 ( -505 -505 ) ( -315 -315 ) + RECT Via1 ( -505 -95 ) ( -315 95 ) + RECT Via1 ( -505 315 ) ( -315 505 )
      + RECT Via1 ( -95 -505 ) ( 95 -315 ) + RECT Via1 ( -95 -95 ) ( 95 95 ) + RECT Via1 ( -95 315 ) ( 95 505 )
      + RECT Via1 ( 315 -505 ) ( 505 -315 ) + RECT Via1 ( 315 -95 ) ( 505 95 ) + RECT Via1 ( 315 315 ) ( 505 505 )
      + RECT Metal1 ( -555 -555 ) ( 555 555 ) + RECT Metal2 ( -555 -555 ) ( 555 555 ) ;
    - strap_via2 + RECT Via2 ( -505 -505 ) ( -315 -315 ) + RECT Via2 ( -505 -95 ) ( -315 95 ) + RECT Via2 ( -505 315 ) ( -315 505 )
      + RECT Via2 ( -95 -505 ) ( 95 -315 ) + RECT Via2 ( -95 -95 ) ( 95 95 ) + RECT Via2 ( -95 315 ) ( 95 505 )
      + RECT Via2 ( 315 -505 ) ( 505 -315 ) + RECT Via2 ( 315 -95 ) ( 505 95 ) + RECT Via2 ( 315 315 ) ( 505 505 )
      + RECT Metal2 ( -555 -555 ) ( 555 555 ) + RECT Metal3 ( -555 -555 ) ( 555 555 ) ;
    - strap_via3 + RECT Via3 ( -505 -505 ) ( -315 -315 ) + RECT Via3 ( -505 -95 ) ( -315 95 ) + RECT Via3 ( -505 315 ) ( -315 505 )
      + RECT Via3 ( -95 -505 ) ( 95 -315 ) + RECT Via3 ( -95 -95 ) ( 95 95 ) + RECT Via3 ( -95 315 ) ( 95 505 )
      + RECT Via3 ( 315 -505 ) ( 505 -315 ) + RECT Via3 ( 315 -95 ) ( 505 95 ) + RECT Via3 ( 315 315 ) ( 505 505 )
      + RECT Metal3 ( -555 -555 ) ( 555 555 ) + RECT Metal4 ( -555 -555 ) ( 555 555 ) ;
    - strap_via4 + RECT Via4 ( -505 -505 ) ( -315 -315 ) + RECT Via4 ( -505 -95 ) ( -315 95 ) + RECT Via4 ( -505 315 ) ( -315 505 )
      + RECT Via4 ( -95 -505 ) ( 95 -315 ) + RECT Via4 ( -95 -95 ) ( 95 95 ) + RECT Via4 ( -95 315 ) ( 95 505 )
      + RECT Via4 ( 315 -505 ) ( 505 -315 ) + RECT Via4 ( 315 -95 ) ( 505 95 ) + RECT Via4 ( 315 315 ) ( 505 505 )
      + RECT Metal4 ( -555 -555 ) ( 555 555 ) + RECT Metal5 ( -1150 -555 ) ( 1150 555 ) ;
    - strap_topvia1 + RECT TopVia1 ( -1050 -210 ) ( -630 210 ) + RECT TopVia1 ( -210 -210 ) ( 210 210 )
      + RECT TopVia1 ( 630 -210 ) ( 1050 210 ) + RECT Metal5 ( -1150 -555 ) ( 1150 555 ) + RECT TopMetal1 ( -1470 -630 ) ( 1470 630 ) ;
    - feed_topvia2 + RECT TopVia2 ( -5350 -450 ) ( -4450 450 ) + RECT TopVia2 ( -3390 -450 ) ( -2490 450 )
      + RECT TopVia2 ( -1430 -450 ) ( -530 450 ) + RECT TopVia2 ( 530 -450 ) ( 1430 450 ) + RECT TopVia2 ( 2490 -450 ) ( 3390 450 )
      + RECT TopVia2 ( 4450 -450 ) ( 5350 450 ) + RECT TopMetal1 ( -5850 -950 ) ( 5850 950 ) + RECT TopMetal2 ( -5900 -1000 ) ( 5900 1000 ) ;
END VIAS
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
      NEW Metal4 0 + SHAPE STRIPE ( 22560 4800 ) strap_via5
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

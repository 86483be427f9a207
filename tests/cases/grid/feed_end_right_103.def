VERSION 5.8 ;
DIVIDERCHAR "/" ;
BUSBITCHARS "[]" ;
DESIGN grid_feed_end_right_103 ;
UNITS DISTANCE MICRONS 1000 ;
DIEAREA ( 0 0 ) ( 321600 39840 ) ;
ROW ROW_0 cml_site 4800 4800 N DO 650 BY 1 STEP 480 0 ;
# one via holds the whole stack of a strap, which keeps the long row short
VIAS 2 ;
    - strap_stack
      + RECT Via1 ( -505 -505 ) ( -315 -315 ) + RECT Via1 ( -505 -95 ) ( -315 95 ) + RECT Via1 ( -505 315 ) ( -315 505 )
      + RECT Via1 ( -95 -505 ) ( 95 -315 ) + RECT Via1 ( -95 -95 ) ( 95 95 ) + RECT Via1 ( -95 315 ) ( 95 505 )
      + RECT Via1 ( 315 -505 ) ( 505 -315 ) + RECT Via1 ( 315 -95 ) ( 505 95 ) + RECT Via1 ( 315 315 ) ( 505 505 )
      + RECT Via2 ( -505 -505 ) ( -315 -315 ) + RECT Via2 ( -505 -95 ) ( -315 95 ) + RECT Via2 ( -505 315 ) ( -315 505 )
      + RECT Via2 ( -95 -505 ) ( 95 -315 ) + RECT Via2 ( -95 -95 ) ( 95 95 ) + RECT Via2 ( -95 315 ) ( 95 505 )
      + RECT Via2 ( 315 -505 ) ( 505 -315 ) + RECT Via2 ( 315 -95 ) ( 505 95 ) + RECT Via2 ( 315 315 ) ( 505 505 )
      + RECT Via3 ( -505 -505 ) ( -315 -315 ) + RECT Via3 ( -505 -95 ) ( -315 95 ) + RECT Via3 ( -505 315 ) ( -315 505 )
      + RECT Via3 ( -95 -505 ) ( 95 -315 ) + RECT Via3 ( -95 -95 ) ( 95 95 ) + RECT Via3 ( -95 315 ) ( 95 505 )
      + RECT Via3 ( 315 -505 ) ( 505 -315 ) + RECT Via3 ( 315 -95 ) ( 505 95 ) + RECT Via3 ( 315 315 ) ( 505 505 )
      + RECT Via4 ( -505 -505 ) ( -315 -315 ) + RECT Via4 ( -505 -95 ) ( -315 95 ) + RECT Via4 ( -505 315 ) ( -315 505 )
      + RECT Via4 ( -95 -505 ) ( 95 -315 ) + RECT Via4 ( -95 -95 ) ( 95 95 ) + RECT Via4 ( -95 315 ) ( 95 505 )
      + RECT Via4 ( 315 -505 ) ( 505 -315 ) + RECT Via4 ( 315 -95 ) ( 505 95 ) + RECT Via4 ( 315 315 ) ( 505 505 )
      + RECT TopVia1 ( -1050 -210 ) ( -630 210 ) + RECT TopVia1 ( -210 -210 ) ( 210 210 )
      + RECT TopVia1 ( 630 -210 ) ( 1050 210 )
      + RECT Metal1 ( -555 -555 ) ( 555 555 ) + RECT Metal2 ( -555 -555 ) ( 555 555 ) + RECT Metal3 ( -555 -555 ) ( 555 555 )
      + RECT Metal4 ( -555 -555 ) ( 555 555 ) + RECT Metal5 ( -1150 -555 ) ( 1150 555 ) + RECT TopMetal1 ( -1470 -630 ) ( 1470 630 ) ;
    - feed_topvia2 + RECT TopVia2 ( -5350 -450 ) ( -4450 450 ) + RECT TopVia2 ( -3390 -450 ) ( -2490 450 )
      + RECT TopVia2 ( -1430 -450 ) ( -530 450 ) + RECT TopVia2 ( 530 -450 ) ( 1430 450 ) + RECT TopVia2 ( 2490 -450 ) ( 3390 450 )
      + RECT TopVia2 ( 4450 -450 ) ( 5350 450 ) + RECT TopMetal1 ( -5850 -950 ) ( 5850 950 ) + RECT TopMetal2 ( -5900 -1000 ) ( 5900 1000 ) ;
END VIAS
SPECIALNETS 2 ;
    - VCC ( * VCC ) + USE POWER
      + ROUTED TopMetal1 0 + SHAPE STRIPE ( 106800 35040 ) feed_topvia2
      NEW TopMetal1 0 + SHAPE STRIPE ( 296800 35040 ) feed_topvia2
      NEW TopMetal2 11800 + SHAPE STRIPE ( 106800 3800 ) ( 106800 36040 )
      NEW TopMetal2 11800 + SHAPE STRIPE ( 296800 3800 ) ( 296800 36040 )
      NEW Metal1 0 + SHAPE STRIPE ( 10560 35040 ) strap_stack
      NEW Metal1 0 + SHAPE STRIPE ( 22560 35040 ) strap_stack
      NEW Metal1 0 + SHAPE STRIPE ( 34560 35040 ) strap_stack
      NEW Metal1 0 + SHAPE STRIPE ( 46560 35040 ) strap_stack
      NEW Metal1 0 + SHAPE STRIPE ( 58560 35040 ) strap_stack
      NEW Metal1 0 + SHAPE STRIPE ( 70560 35040 ) strap_stack
      NEW Metal1 0 + SHAPE STRIPE ( 82560 35040 ) strap_stack
      NEW Metal1 0 + SHAPE STRIPE ( 94560 35040 ) strap_stack
      NEW Metal1 0 + SHAPE STRIPE ( 106560 35040 ) strap_stack
      NEW Metal1 0 + SHAPE STRIPE ( 118560 35040 ) strap_stack
      NEW Metal1 0 + SHAPE STRIPE ( 130560 35040 ) strap_stack
      NEW Metal1 0 + SHAPE STRIPE ( 142560 35040 ) strap_stack
      NEW Metal1 0 + SHAPE STRIPE ( 154560 35040 ) strap_stack
      NEW Metal1 0 + SHAPE STRIPE ( 166560 35040 ) strap_stack
      NEW Metal1 0 + SHAPE STRIPE ( 178560 35040 ) strap_stack
      NEW Metal1 0 + SHAPE STRIPE ( 190560 35040 ) strap_stack
      NEW Metal1 0 + SHAPE STRIPE ( 202560 35040 ) strap_stack
      NEW Metal1 0 + SHAPE STRIPE ( 214560 35040 ) strap_stack
      NEW Metal1 0 + SHAPE STRIPE ( 226560 35040 ) strap_stack
      NEW Metal1 0 + SHAPE STRIPE ( 238560 35040 ) strap_stack
      NEW Metal1 0 + SHAPE STRIPE ( 250560 35040 ) strap_stack
      NEW Metal1 0 + SHAPE STRIPE ( 262560 35040 ) strap_stack
      NEW Metal1 0 + SHAPE STRIPE ( 274560 35040 ) strap_stack
      NEW Metal1 0 + SHAPE STRIPE ( 286560 35040 ) strap_stack
      NEW Metal1 0 + SHAPE STRIPE ( 298560 35040 ) strap_stack
      NEW Metal1 0 + SHAPE STRIPE ( 310560 35040 ) strap_stack
      NEW Metal1 0 + SHAPE STRIPE ( 311040 35040 ) strap_stack ;
    - VEE ( * VEE ) + USE GROUND
      + ROUTED TopMetal1 0 + SHAPE STRIPE ( 64800 4800 ) feed_topvia2
      NEW TopMetal1 0 + SHAPE STRIPE ( 213800 4800 ) feed_topvia2
      NEW TopMetal2 11800 + SHAPE STRIPE ( 64800 3800 ) ( 64800 36040 )
      NEW TopMetal2 11800 + SHAPE STRIPE ( 213800 3800 ) ( 213800 36040 )
      NEW Metal1 0 + SHAPE STRIPE ( 10560 4800 ) strap_stack
      NEW Metal1 0 + SHAPE STRIPE ( 22560 4800 ) strap_stack
      NEW Metal1 0 + SHAPE STRIPE ( 34560 4800 ) strap_stack
      NEW Metal1 0 + SHAPE STRIPE ( 46560 4800 ) strap_stack
      NEW Metal1 0 + SHAPE STRIPE ( 58560 4800 ) strap_stack
      NEW Metal1 0 + SHAPE STRIPE ( 70560 4800 ) strap_stack
      NEW Metal1 0 + SHAPE STRIPE ( 82560 4800 ) strap_stack
      NEW Metal1 0 + SHAPE STRIPE ( 94560 4800 ) strap_stack
      NEW Metal1 0 + SHAPE STRIPE ( 106560 4800 ) strap_stack
      NEW Metal1 0 + SHAPE STRIPE ( 118560 4800 ) strap_stack
      NEW Metal1 0 + SHAPE STRIPE ( 130560 4800 ) strap_stack
      NEW Metal1 0 + SHAPE STRIPE ( 142560 4800 ) strap_stack
      NEW Metal1 0 + SHAPE STRIPE ( 154560 4800 ) strap_stack
      NEW Metal1 0 + SHAPE STRIPE ( 166560 4800 ) strap_stack
      NEW Metal1 0 + SHAPE STRIPE ( 178560 4800 ) strap_stack
      NEW Metal1 0 + SHAPE STRIPE ( 190560 4800 ) strap_stack
      NEW Metal1 0 + SHAPE STRIPE ( 202560 4800 ) strap_stack
      NEW Metal1 0 + SHAPE STRIPE ( 214560 4800 ) strap_stack
      NEW Metal1 0 + SHAPE STRIPE ( 226560 4800 ) strap_stack
      NEW Metal1 0 + SHAPE STRIPE ( 238560 4800 ) strap_stack
      NEW Metal1 0 + SHAPE STRIPE ( 250560 4800 ) strap_stack
      NEW Metal1 0 + SHAPE STRIPE ( 262560 4800 ) strap_stack
      NEW Metal1 0 + SHAPE STRIPE ( 274560 4800 ) strap_stack
      NEW Metal1 0 + SHAPE STRIPE ( 286560 4800 ) strap_stack
      NEW Metal1 0 + SHAPE STRIPE ( 298560 4800 ) strap_stack
      NEW Metal1 0 + SHAPE STRIPE ( 310560 4800 ) strap_stack
      NEW Metal1 0 + SHAPE STRIPE ( 311040 4800 ) strap_stack ;
END SPECIALNETS
END DESIGN

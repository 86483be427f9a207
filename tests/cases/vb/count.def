VERSION 5.8 ;
DIVIDERCHAR "/" ;
BUSBITCHARS "[]" ;
DESIGN vb_count ;
UNITS DISTANCE MICRONS 1000 ;
DIEAREA ( 0 0 ) ( 16320 70080 ) ;
ROW ROW_0 vb_site 960 4800 N DO 30 BY 1 STEP 480 0 ;
ROW ROW_1 vb_site 960 35040 FS DO 30 BY 1 STEP 480 0 ;
TRACKS X 240 DO 34 STEP 480 LAYER Metal2 ;
TRACKS Y 210 DO 166 STEP 420 LAYER Metal3 ;
VIAS 1 ;
    - Via2_gen + VIARULE via2Array + CUTSIZE 190 190 + LAYERS Metal2 Via2 Metal3
      + CUTSPACING 290 290 + ENCLOSURE 50 5 50 5 ;
END VIAS
COMPONENTS 20 ;
    - r0_bias vb_bias + PLACED ( 960 4800 ) N ;
    - r0_buf0 vb_buf + PLACED ( 5760 4800 ) FN ;
    - r0_fill0 vb_fill + PLACED ( 8160 4800 ) N ;
    - r0_buf1 vb_buf + PLACED ( 12960 4800 ) N ;
    - r0_fill1 vb_fill1 + PLACED ( 9120 4800 ) N ;
    - r0_fill2 vb_fill + PLACED ( 9600 4800 ) FN ;
    - r0_fill3 vb_fill + PLACED ( 10560 4800 ) N ;
    - r0_fill4 vb_fill + PLACED ( 11520 4800 ) N ;
    - r0_fill5 vb_fill1 + PLACED ( 12480 4800 ) N ;
    - r1_bias vb_bias + FIXED ( 960 35040 ) FS ;
    - r1_buf0 vb_buf + SOURCE NETLIST + PLACED ( 5760 35040 ) S ;
    - r1_fill0 vb_fill + PLACED ( 8160 35040 ) FS ;
    - r1_fill1 vb_fill1 + PLACED ( 9120 35040 ) FS ;
    - r1_fill2 vb_fill + PLACED ( 9600 35040 ) FS ;
    - r1_fill3 vb_fill + PLACED ( 10560 35040 ) S ;
    - r1_fill4 vb_fill + PLACED ( 11520 35040 ) FS ;
    - r1_fill5 vb_fill + PLACED ( 12480 35040 ) FS ;
    - r1_fill6 vb_fill + PLACED ( 13440 35040 ) FS ;
    - r1_fill7 vb_fill + PLACED ( 14400 35040 ) FS ;
END COMPONENTS
PINS 2 ;
    - in + NET in + DIRECTION INPUT + USE SIGNAL
      + PORT
        + LAYER Metal2 ( -100 -360 ) ( 100 360 )
        + PLACED ( 6240 360 ) N ;
    - out + NET out + DIRECTION OUTPUT + USE SIGNAL
      + PORT
        + LAYER Metal2 ( -100 -360 ) ( 100 360 )
        + PLACED ( 7680 69720 ) N ;
END PINS
SPECIALNETS 4 ;
    - VB_0 ( r0_bias VB ) ( r0_buf0 VB ) ( r0_fill0 VB ) ( r0_buf1 VB )
      ( r0_fill1 VB ) ( r0_fill2 VB ) ( r0_fill3 VB ) ( r0_fill4 VB ) ( r0_fill5 VB ) + USE SIGNAL ;
    - VB_1 ( r1_bias VB ) ( r1_buf0 VB ) ( r1_fill0 VB )
      ( r1_fill1 VB ) ( r1_fill2 VB ) ( r1_fill3 VB ) ( r1_fill4 VB ) ( r1_fill5 VB ) ( r1_fill6 VB ) ( r1_fill7 VB ) + USE SIGNAL ;
    - VCC ( * VCC ) + USE POWER
      + ROUTED Metal1 1800 + SHAPE FOLLOWPIN ( 960 35040 ) ( 15360 35040 ) ;
    - VEE ( * VEE ) + USE GROUND
      + ROUTED Metal1 1800 + SHAPE FOLLOWPIN ( 960 4800 ) ( 15360 4800 )
      NEW Metal1 1800 + SHAPE FOLLOWPIN ( 960 65280 ) ( 15360 65280 ) ;
END SPECIALNETS
NETS 4 ;
    - in ( PIN in ) ( r0_buf0 A ) + USE SIGNAL
      + ROUTED Metal2 ( 6240 420 0 ) ( * 21360 )
      NEW Metal2 ( 6240 21360 ) ( 7680 * )
      NEW Metal1 ( 7680 21360 ) Via1_XY ;
    - n1 ( r0_buf0 Y ) ( r0_buf1 A ) + USE SIGNAL
      + ROUTED Metal3 ( 6480 27300 ) ( 13680 * )
      NEW Metal2 ( 6480 27300 ) Via2_gen
      NEW Metal2 ( 13680 27300 ) Via2_YX ;
    - n2 ( r0_buf1 Y ) ( r1_buf0 A ) + USE SIGNAL
      + ROUTED Metal2 ( 14880 24360 ) ( * 33600 )
      NEW Metal3 ( 7680 33600 ) ( 14880 * )
      NEW Metal2 ( 7680 33600 ) ( * 46200 )
      NEW Metal2 ( 14880 33600 ) Via2_YX
      NEW Metal2 ( 7680 33600 ) Via2_YX ;
    - out ( PIN out ) ( r1_buf0 Y ) + USE SIGNAL
      + ROUTED Metal2 ( 6240 56000 ) ( * 69720 0 )
      NEW Metal2 ( 6240 56000 ) ( 7680 * ) ;
END NETS
END DESIGN

VERSION 5.8 ;
DIVIDERCHAR "/" ;
BUSBITCHARS "[]" ;
DESIGN vb_cml_rows ;
UNITS DISTANCE MICRONS 1000 ;
DIEAREA ( 0 0 ) ( 120000 130000 ) ;
ROW ROW_0 cml_site 9600 30240 N DO 130 BY 1 STEP 480 0 ;
ROW ROW_1 cml_site 9600 60480 FS DO 130 BY 1 STEP 480 0 ;
COMPONENTS 4 ;
    - r0_bias cml_bias_1 + PLACED ( 9600 30240 ) N ;
    - r0_buf0 cml_buf_1 + PLACED ( 57600 30240 ) N ;
    - r1_bias cml_bias_1 + PLACED ( 9600 60480 ) FS ;
    - r1_buf0 cml_buf_1 + PLACED ( 57600 60480 ) FS ;
END COMPONENTS
PINS 4 ;
    - a + NET a + DIRECTION INPUT + USE SIGNAL
      + PORT
        + LAYER Metal2 ( -100 -360 ) ( 100 360 )
        + PLACED ( 60000 360 ) N ;
    - a_n + NET a_n + DIRECTION INPUT + USE SIGNAL
      + PORT
        + LAYER Metal2 ( -100 -360 ) ( 100 360 )
        + PLACED ( 69600 360 ) N ;
    - y + NET y + DIRECTION OUTPUT + USE SIGNAL
      + PORT
        + LAYER Metal3 ( -360 -100 ) ( 360 100 )
        + PLACED ( 119640 68460 ) N ;
    - y_n + NET y_n + DIRECTION OUTPUT + USE SIGNAL
      + PORT
        + LAYER Metal2 ( -100 -360 ) ( 100 360 )
        + PLACED ( 60960 129640 ) N ;
END PINS
SPECIALNETS 4 ;
    - VB_r0 ( r0_buf0 VB ) ( r0_bias VB ) + USE ANALOG ;
    - VB_r1 ( r1_buf0 VB ) ( r1_bias VB ) + USE ANALOG ;
    - VCC ( * VCC ) + USE POWER
      + ROUTED Metal1 1800 + SHAPE FOLLOWPIN ( 9600 60480 ) ( 72000 60480 ) ;
    - VEE ( * VEE ) + USE GROUND
      + ROUTED Metal1 1800 + SHAPE FOLLOWPIN ( 9600 90720 ) ( 72000 90720 )
      NEW Metal1 1800 + SHAPE FOLLOWPIN ( 9600 30240 ) ( 72000 30240 ) ;
END SPECIALNETS
NETS 6 ;
    - a ( PIN a ) ( r0_buf0 A ) + USE SIGNAL
      + ROUTED Metal2 ( 60000 420 0 ) ( * 840 )
      NEW Metal2 ( 58560 420 ) ( * 46200 )
      NEW Metal1 ( 59040 46200 ) Via1_XY ;
    - a_n ( PIN a_n ) ( r0_buf0 A_N ) + USE SIGNAL
      + ROUTED Metal2 ( 69600 420 0 ) ( * 46200 )
      NEW Metal1 ( 69600 46200 ) Via1_XY ;
    - n1 ( r1_buf0 A ) ( r0_buf0 Y ) + USE SIGNAL
      + ROUTED Metal3 ( 58080 55860 ) ( 67200 * )
      NEW Metal2 ( 67200 55860 ) Via2_YX ;
    - n1_n ( r1_buf0 A_N ) ( r0_buf0 Y_N ) + USE SIGNAL
      + ROUTED Metal2 ( 61440 55860 0 ) ( 62880 * )
      NEW Metal2 ( 62880 71820 ) Via2_YX ;
    - y ( PIN y ) ( r1_buf0 Y ) + USE SIGNAL
      + ROUTED Metal3 ( 67680 65100 ) ( 119520 * )
      NEW Metal2 ( 67680 65100 ) Via2_YX ;
    - y_n ( PIN y_n ) ( r1_buf0 Y_N ) + USE SIGNAL
      + ROUTED Metal2 ( 57600 69720 ) ( * 129360 )
      NEW Metal2 ( 57600 69720 ) Via2_YX ;
END NETS
END DESIGN

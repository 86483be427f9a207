VERSION 5.8 ;
DIVIDERCHAR "/" ;
BUSBITCHARS "[]" ;
DESIGN vb_cml_rows ;
UNITS DISTANCE MICRONS 1000 ;
DIEAREA ( 0 0 ) ( 132960 130000 ) ;
ROW ROW_0 cml_site 9600 30240 N DO 157 BY 1 STEP 480 0 ;
ROW ROW_1 cml_site 9600 60480 FS DO 157 BY 1 STEP 480 0 ;
COMPONENTS 4 ;
    - r0_bias cml_bias_1 + PLACED ( 9600 30240 ) N ;
    - r0_buf0 cml_buf_1 + PLACED ( 70560 30240 ) N ;
    - r1_bias cml_bias_1 + PLACED ( 9600 60480 ) FS ;
    - r1_buf0 cml_buf_1 + PLACED ( 70560 60480 ) FS ;
END COMPONENTS
PINS 4 ;
    - a + NET a + DIRECTION INPUT + USE SIGNAL
      + PORT
        + LAYER Metal2 ( -100 -360 ) ( 100 360 )
        + PLACED ( 72960 360 ) N ;
    - a_n + NET a_n + DIRECTION INPUT + USE SIGNAL
      + PORT
        + LAYER Metal2 ( -100 -360 ) ( 100 360 )
        + PLACED ( 82560 360 ) N ;
    - y + NET y + DIRECTION OUTPUT + USE SIGNAL
      + PORT
        + LAYER Metal3 ( -360 -100 ) ( 360 100 )
        + PLACED ( 132600 68460 ) N ;
    - y_n + NET y_n + DIRECTION OUTPUT + USE SIGNAL
      + PORT
        + LAYER Metal2 ( -100 -360 ) ( 100 360 )
        + PLACED ( 73920 129640 ) N ;
END PINS
SPECIALNETS 4 ;
    - VB_r0 ( r0_buf0 VB ) ( r0_bias VB ) + USE ANALOG ;
    - VB_r1 ( r1_buf0 VB ) ( r1_bias VB ) + USE ANALOG ;
    - VCC ( * VCC ) + USE POWER
      + ROUTED Metal1 1800 + SHAPE FOLLOWPIN ( 9600 60480 ) ( 84960 60480 ) ;
    - VEE ( * VEE ) + USE GROUND
      + ROUTED Metal1 1800 + SHAPE FOLLOWPIN ( 9600 90720 ) ( 84960 90720 )
      NEW Metal1 1800 + SHAPE FOLLOWPIN ( 9600 30240 ) ( 84960 30240 ) ;
END SPECIALNETS
NETS 6 ;
    - a ( PIN a ) ( r0_buf0 A ) + USE SIGNAL
      + ROUTED Metal2 ( 72960 420 0 ) ( * 840 )
      NEW Metal2 ( 71520 420 ) ( * 46200 )
      NEW Metal1 ( 72000 46200 ) Via1_XY ;
    - a_n ( PIN a_n ) ( r0_buf0 A_N ) + USE SIGNAL
      + ROUTED Metal2 ( 82560 420 0 ) ( * 46200 )
      NEW Metal1 ( 82560 46200 ) Via1_XY ;
    - n1 ( r1_buf0 A ) ( r0_buf0 Y ) + USE SIGNAL
      + ROUTED Metal3 ( 71040 55860 ) ( 80160 * )
      NEW Metal2 ( 80160 55860 ) Via2_YX ;
    - n1_n ( r1_buf0 A_N ) ( r0_buf0 Y_N ) + USE SIGNAL
      + ROUTED Metal2 ( 74400 55860 0 ) ( 75840 * )
      NEW Metal2 ( 75840 71820 ) Via2_YX ;
    - y ( PIN y ) ( r1_buf0 Y ) + USE SIGNAL
      + ROUTED Metal3 ( 80640 65100 ) ( 132480 * )
      NEW Metal2 ( 80640 65100 ) Via2_YX ;
    - y_n ( PIN y_n ) ( r1_buf0 Y_N ) + USE SIGNAL
      + ROUTED Metal2 ( 70560 69720 ) ( * 129360 )
      NEW Metal2 ( 70560 69720 ) Via2_YX ;
END NETS
END DESIGN

VERSION 5.8 ;
DIVIDERCHAR "/" ;
BUSBITCHARS "[]" ;
DESIGN tiny_block ;
UNITS DISTANCE MICRONS 1000 ;
DIEAREA ( 0 0 ) ( 14400 12480 ) ;
COMPONENTS 3 ;
    - b1 tiny_buf + PLACED ( 0 0 ) N ;
    - l1 tiny_latch + PLACED ( 4800 6240 ) FS ;
    - b2 tiny_buf + FIXED ( 9600 0 ) FN ;
END COMPONENTS
PINS 3 ;
    - IN + NET IN + DIRECTION INPUT + USE SIGNAL
      + PORT
        + LAYER Metal2 ( -100 0 ) ( 100 300 )
        + PLACED ( 1120 0 ) N ;
    - OUT + NET OUT + DIRECTION OUTPUT + USE SIGNAL
      + PORT
        + LAYER Metal1 ( -150 -80 ) ( 150 80 )
        + PLACED ( 14250 9000 ) N ;
    - VCC + NET VCC + SPECIAL + DIRECTION INOUT + USE POWER
      + PORT
        + LAYER Metal1 ( -300 -300 ) ( 300 300 )
        + FIXED ( 300 6240 ) N ;
END PINS
SPECIALNETS 1 ;
    - VCC ( PIN VCC ) + USE POWER
      + ROUTED Metal1 600 + SHAPE STRIPE ( 0 6240 ) ( 14400 6240 ) ;
END SPECIALNETS
NETS 3 ;
    - IN ( PIN IN ) ( b1 A ) + USE SIGNAL
      + ROUTED Metal2 ( 1120 0 ) ( 1120 2500 ) ;
    - mid ( b1 Y ) ( l1 A ) + USE SIGNAL
      + ROUTED Metal2 ( 3520 2500 ) ( 3520 3600 ) Via1_square
        NEW Metal1 ( 3520 3600 ) ( 5920 3600 ) Via1_square
        NEW Metal2 ( 5920 3600 ) ( 5920 9980 ) ;
    - OUT ( PIN OUT ) ( l1 Y ) + USE SIGNAL
      + ROUTED Metal2 ( 8320 9980 ) ( 8320 9000 ) Via1_square
        NEW Metal1 ( 8320 9000 ) ( 14400 9000 ) ;
END NETS
END DESIGN

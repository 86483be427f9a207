VERSION 5.8 ;
DIVIDERCHAR "/" ;
BUSBITCHARS "[]" ;
DESIGN real_cells ;
UNITS DISTANCE MICRONS 1000 ;
DIEAREA ( 0 0 ) ( 43200 60480 ) ;
COMPONENTS 3 ;
    - buf cml_buf_1 + PLACED ( 0 0 ) N ;
    - latch cml_latch_1 + PLACED ( 14400 0 ) N ;
    - flipped cml_latch_1 + PLACED ( 0 30240 ) FS ;
END COMPONENTS
PINS 1 ;
    - D + NET D + DIRECTION INPUT + USE SIGNAL
      + PORT
        + LAYER Metal3 ( -360 -100 ) ( 360 100 )
        + PLACED ( 360 20400 ) N ;
END PINS
NETS 1 ;
    - D ( PIN D ) + USE SIGNAL
      + ROUTED Metal3 ( 360 20400 ) ( 20000 20400 ) Via3_YX
        NEW Metal4 ( 20000 20400 ) ( 20000 40000 ) ;
END NETS
END DESIGN

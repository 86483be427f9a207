VERSION 5.8 ;
DIVIDERCHAR "/" ;
BUSBITCHARS "[]" ;
DESIGN vb_count_inside ;
UNITS DISTANCE MICRONS 1000 ;
DIEAREA ( 0 0 ) ( 251520 70080 ) ;
ROW ROW_0 vb_site 960 4800 N DO 157 BY 1 STEP 480 0 ;
ROW ROW_1 vb_site 960 35040 FS DO 520 BY 1 STEP 480 0 ;
COMPONENTS 18 ;
    - r0_bias vb_bias + PLACED ( 960 4800 ) N ;
    - r0_bank0 vb_bank + PLACED ( 5760 4800 ) N ;
    - r0_bank1 vb_bank + PLACED ( 24960 4800 ) FN ;
    - r0_bank2 vb_bank + PLACED ( 44160 4800 ) N ;
    - r0_pair0 vb_pair + PLACED ( 63360 4800 ) N ;
    - r0_pair1 vb_pair + PLACED ( 65760 4800 ) FN ;
    - r0_pair2 vb_pair + PLACED ( 68160 4800 ) N ;
    - r0_pair3 vb_pair + PLACED ( 70560 4800 ) N ;
    - r0_buf vb_buf + PLACED ( 72960 4800 ) N ;
    - r0_fill vb_fill + PLACED ( 75360 4800 ) N ;
    - r1_bias vb_bias + PLACED ( 960 35040 ) FS ;
    - r1_buf0 vb_buf + PLACED ( 5760 35040 ) FS ;
    - r1_span0 vb_span + PLACED ( 8160 35040 ) FS ;
    - r1_span1 vb_span + PLACED ( 56160 35040 ) FS ;
    - r1_span2 vb_span + PLACED ( 104160 35040 ) FS ;
    - r1_span3 vb_span + PLACED ( 152160 35040 ) FS ;
    - r1_span4 vb_span + PLACED ( 200160 35040 ) FS ;
    - r1_buf1 vb_buf + PLACED ( 248160 35040 ) S ;
END COMPONENTS
SPECIALNETS 4 ;
    - VB_0 ( r0_bias VB ) ( r0_bank0 VB ) ( r0_bank1 VB ) ( r0_bank2 VB ) ( r0_pair0 VB ) ( r0_pair1 VB )
      ( r0_pair2 VB ) ( r0_pair3 VB ) ( r0_buf VB ) ( r0_fill VB ) + USE SIGNAL ;
    - VB_1 ( r1_bias VB ) ( r1_buf0 VB ) ( r1_span0 VB ) ( r1_span1 VB ) ( r1_span2 VB ) ( r1_span3 VB )
      ( r1_span4 VB ) ( r1_buf1 VB ) + USE SIGNAL ;
    - VCC ( * VCC ) + USE POWER ;
    - VEE ( * VEE ) + USE GROUND ;
END SPECIALNETS
NETS 0 ;
END NETS
END DESIGN

VERSION 5.8 ;
DIVIDERCHAR "/" ;
BUSBITCHARS "[]" ;
DESIGN vb_count_past ;
UNITS DISTANCE MICRONS 1000 ;
DIEAREA ( 0 0 ) ( 78720 40320 ) ;
ROW ROW_0 vb_site 960 4800 N DO 160 BY 1 STEP 480 0 ;
COMPONENTS 10 ;
    - r0_bias vb_bias + PLACED ( 960 4800 ) N ;
    - r0_bank0 vb_bank + PLACED ( 5760 4800 ) N ;
    - r0_bank1 vb_bank + PLACED ( 24960 4800 ) FN ;
    - r0_bank2 vb_bank + PLACED ( 44160 4800 ) N ;
    - r0_pair0 vb_pair + PLACED ( 63360 4800 ) N ;
    - r0_pair1 vb_pair + PLACED ( 65760 4800 ) FN ;
    - r0_pair2 vb_pair + PLACED ( 68160 4800 ) N ;
    - r0_pair3 vb_pair + PLACED ( 70560 4800 ) N ;
    - r0_buf0 vb_buf + PLACED ( 72960 4800 ) N ;
    - r0_buf1 vb_buf + PLACED ( 75360 4800 ) N ;
END COMPONENTS
SPECIALNETS 3 ;
    - VB_0 ( r0_bias VB ) ( r0_bank0 VB ) ( r0_bank1 VB ) ( r0_bank2 VB ) ( r0_pair0 VB ) ( r0_pair1 VB )
      ( r0_pair2 VB ) ( r0_pair3 VB ) ( r0_buf0 VB ) ( r0_buf1 VB ) + USE SIGNAL ;
    - VCC ( * VCC ) + USE POWER ;
    - VEE ( * VEE ) + USE GROUND ;
END SPECIALNETS
NETS 0 ;
END NETS
END DESIGN

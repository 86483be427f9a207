VERSION 5.8 ;
DIVIDERCHAR "/" ;
BUSBITCHARS "[]" ;
DESIGN vb_count_past ;
UNITS DISTANCE MICRONS 1000 ;
DIEAREA ( 0 0 ) ( 88320 40320 ) ;
ROW ROW_0 vb_site 960 4800 N DO 180 BY 1 STEP 480 0 ;
COMPONENTS 7 ;
    - r0_bias vb_bias + PLACED ( 960 4800 ) N ;
    - r0_bank0 vb_bank + PLACED ( 5760 4800 ) N ;
    - r0_bank1 vb_bank + PLACED ( 24960 4800 ) FN ;
    - r0_bank2 vb_bank + PLACED ( 44160 4800 ) N ;
    - r0_bank3 vb_bank + PLACED ( 63360 4800 ) N ;
    - r0_pair vb_pair + PLACED ( 82560 4800 ) N ;
    - r0_buf vb_buf + PLACED ( 84960 4800 ) N ;
END COMPONENTS
SPECIALNETS 3 ;
    - VB_0 ( r0_bias VB ) ( r0_bank0 VB ) ( r0_bank1 VB ) ( r0_bank2 VB ) ( r0_bank3 VB ) ( r0_pair VB )
      ( r0_buf VB ) + USE SIGNAL ;
    - VCC ( * VCC ) + USE POWER ;
    - VEE ( * VEE ) + USE GROUND ;
END SPECIALNETS
NETS 0 ;
END NETS
END DESIGN

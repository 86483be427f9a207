VERSION 5.8 ;
DIVIDERCHAR "/" ;
BUSBITCHARS "[]" ;
DESIGN vb_length_inside ;
UNITS DISTANCE MICRONS 1000 ;
DIEAREA ( 0 0 ) ( 539040 70080 ) ;
ROW ROW_0 vb_site 960 4800 N DO 1119 BY 1 STEP 480 0 ;
ROW ROW_1 vb_site 960 35040 FS DO 95 BY 1 STEP 480 0 ;
COMPONENTS 19 ;
    - r0_buf vb_buf + PLACED ( 534720 4800 ) FN ;
    - r0_bias vb_bias + PLACED ( 960 4800 ) N ;
    - r0_span0 vb_span + PLACED ( 5760 4800 ) N ;
    - r0_span1 vb_span + PLACED ( 53760 4800 ) N ;
    - r0_span2 vb_span + PLACED ( 101760 4800 ) N ;
    - r0_span3 vb_span + PLACED ( 149760 4800 ) N ;
    - r0_span4 vb_span + PLACED ( 197760 4800 ) N ;
    - r0_span5 vb_span + PLACED ( 245760 4800 ) N ;
    - r0_span6 vb_span + PLACED ( 293760 4800 ) N ;
    - r0_span7 vb_span + PLACED ( 341760 4800 ) N ;
    - r0_span8 vb_span + PLACED ( 389760 4800 ) N ;
    - r0_span9 vb_span + PLACED ( 437760 4800 ) N ;
    - r0_span10 vb_span + PLACED ( 485760 4800 ) N ;
    - r0_fill0 vb_fill + PLACED ( 533760 4800 ) N ;
    - r0_fill1 vb_fill + PLACED ( 537120 4800 ) N ;
    - r1_bias vb_bias + PLACED ( 960 35040 ) FS ;
    - r1_bank0 vb_bank + PLACED ( 5760 35040 ) FS ;
    - r1_bank1 vb_bank + PLACED ( 24960 35040 ) S ;
    - r1_pair vb_pair + PLACED ( 44160 35040 ) FS ;
END COMPONENTS
SPECIALNETS 4 ;
    - VB_0 ( r0_bias VB ) ( r0_span0 VB ) ( r0_span1 VB ) ( r0_span2 VB ) ( r0_span3 VB ) ( r0_span4 VB )
      ( r0_span5 VB ) ( r0_span6 VB ) ( r0_span7 VB ) ( r0_span8 VB ) ( r0_span9 VB ) ( r0_span10 VB )
      ( r0_fill0 VB ) ( r0_buf VB ) ( r0_fill1 VB ) + USE SIGNAL ;
    - VB_1 ( r1_bias VB ) ( r1_bank0 VB ) ( r1_bank1 VB ) ( r1_pair VB ) + USE SIGNAL ;
    - VCC ( * VCC ) + USE POWER ;
    - VEE ( * VEE ) + USE GROUND ;
END SPECIALNETS
NETS 0 ;
END NETS
END DESIGN

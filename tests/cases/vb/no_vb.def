VERSION 5.8 ;
DIVIDERCHAR "/" ;
BUSBITCHARS "[]" ;
DESIGN vb_no_vb ;
UNITS DISTANCE MICRONS 1000 ;
DIEAREA ( 0 0 ) ( 16320 70080 ) ;
ROW ROW_0 vb_site 960 4800 N DO 30 BY 1 STEP 480 0 ;
ROW ROW_1 vb_site 960 35040 FS DO 30 BY 1 STEP 480 0 ;
COMPONENTS 0 ;
END COMPONENTS
SPECIALNETS 0 ;
END SPECIALNETS
NETS 0 ;
END NETS
END DESIGN

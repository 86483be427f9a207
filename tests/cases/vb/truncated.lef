VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

SITE vb_site
    CLASS CORE ;
    SYMMETRY Y ;
    SIZE 0.48 BY 30.24 ;
END vb_site

SITE vb_tall_site
    CLASS CORE ;
    SIZE 0.48 BY 60.48 ;
END vb_tall_site

MACRO vb_bias
    CLASS CORE ;
    ORIGIN 0 0 ;
    SIZE 4.8 BY 30.24 ;
    SYMMETRY X Y ;
    SITE vb_site ;
    PIN VB
        DIRECTION OUTPUT ;
        USE ANALOG ;
        PORT
            LAYER Metal3 ;
                RECT 0 5.27 4.8 5.77 ;
        END
    END VB
    PIN VCC
        DIRECTION INOUT ;
        USE POWER ;
        SHAPE ABUTMENT ;
        PORT
            LAYER Metal1 ;
                RECT 0 29.34 4.8 31.14 ;
        END
    END VCC
    PIN VEE
        DIRECTION INOUT ;
        USE GROUND ;
        SHAPE ABUTMENT ;
        PORT
            LAYER Metal1 ;
                RECT 0 -0.9 4.8 0.9 ;
        END
    END VEE
    OBS
        LAYER Metal1 ;
            RECT 1 8 3 12 ;
    END
END vb_bias

MACRO vb_buf
    CLASS CORE ;
    ORIGIN 0 0 ;
    SIZE 2.4 BY 30.24 ;
    SYMMETRY X Y ;
    SITE vb_site ;
    PIN A
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal2 ;
                RECT 0.4 15.92 0.72 17.2 ;
        END
    END A
    PIN Y
        DIRECTION OUT

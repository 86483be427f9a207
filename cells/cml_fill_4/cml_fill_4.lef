VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO cml_fill_4
    CLASS CORE SPACER ;
    ORIGIN 0 0 ;
    SIZE 1.92 BY 30.24 ;
    SYMMETRY X Y ;
    SITE cml_site ;
    PIN VB
        DIRECTION INPUT ;
        USE ANALOG ;
        PORT
            LAYER Metal3 ;
                RECT 0 5.27 1.92 5.77 ;
        END
    END VB
    PIN VCC
        DIRECTION INOUT ;
        USE POWER ;
        SHAPE ABUTMENT ;
        PORT
            LAYER Metal1 ;
                RECT 0 29.34 1.92 31.14 ;
            LAYER TopMetal1 ;
                RECT 0 29.24 1.92 31.24 ;
        END
    END VCC
    PIN VEE
        DIRECTION INOUT ;
        USE GROUND ;
        SHAPE ABUTMENT ;
        PORT
            LAYER Metal1 ;
                RECT 0 -0.9 1.92 0.9 ;
            LAYER TopMetal1 ;
                RECT 0 -1 1.92 1 ;
        END
    END VEE
END cml_fill_4
END LIBRARY


VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO cml_fill_8
    CLASS CORE SPACER ;
    ORIGIN 0 0 ;
    SIZE 3.84 BY 30.24 ;
    SYMMETRY X Y ;
    SITE cml_site ;
    PIN VB
        DIRECTION INPUT ;
        USE ANALOG ;
        PORT
            LAYER Metal3 ;
                RECT 0 5.27 3.84 5.77 ;
        END
    END VB
    PIN VCC
        DIRECTION INOUT ;
        USE POWER ;
        SHAPE ABUTMENT ;
        PORT
            LAYER Metal1 ;
                RECT 0 29.34 3.84 31.14 ;
            LAYER TopMetal1 ;
                RECT 0 29.24 3.84 31.24 ;
        END
    END VCC
    PIN VEE
        DIRECTION INOUT ;
        USE GROUND ;
        SHAPE ABUTMENT ;
        PORT
            LAYER Metal1 ;
                RECT 0 -0.9 3.84 0.9 ;
            LAYER TopMetal1 ;
                RECT 0 -1 3.84 1 ;
        END
    END VEE
END cml_fill_8
END LIBRARY


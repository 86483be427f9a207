VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO cml_fill_6
    CLASS CORE SPACER ;
    ORIGIN 0 0 ;
    SIZE 2.88 BY 30.24 ;
    SYMMETRY X Y ;
    SITE cml_site ;
    PIN VB
        DIRECTION INPUT ;
        USE ANALOG ;
        PORT
            LAYER Metal3 ;
                RECT 0 5.27 2.88 5.77 ;
        END
    END VB
    PIN VCC
        DIRECTION INOUT ;
        USE POWER ;
        SHAPE ABUTMENT ;
        PORT
            LAYER Metal1 ;
                RECT 0 29.34 2.88 31.14 ;
            LAYER TopMetal1 ;
                RECT 0 29.24 2.88 31.24 ;
        END
    END VCC
    PIN VEE
        DIRECTION INOUT ;
        USE GROUND ;
        SHAPE ABUTMENT ;
        PORT
            LAYER Metal1 ;
                RECT 0 -0.9 2.88 0.9 ;
            LAYER TopMetal1 ;
                RECT 0 -1 2.88 1 ;
        END
    END VEE
END cml_fill_6
END LIBRARY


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
        DIRECTION OUTPUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal2 ;
                RECT 1.6 19.28 1.92 25.84 ;
        END
    END Y
    PIN VB
        DIRECTION INPUT ;
        USE ANALOG ;
        PORT
            LAYER Metal3 ;
                RECT 0 5.27 2.4 5.77 ;
        END
    END VB
    PIN VCC
        DIRECTION INOUT ;
        USE POWER ;
        SHAPE ABUTMENT ;
        PORT
            LAYER Metal1 ;
                RECT 0 29.34 2.4 31.14 ;
        END
    END VCC
    PIN VEE
        DIRECTION INOUT ;
        USE GROUND ;
        SHAPE ABUTMENT ;
        PORT
            LAYER Metal1 ;
                RECT 0 -0.9 2.4 0.9 ;
        END
    END VEE
END vb_buf

MACRO vb_fill
    CLASS CORE SPACER ;
    ORIGIN 0 0 ;
    SIZE 0.96 BY 30.24 ;
    SYMMETRY X Y ;
    SITE vb_site ;
    PIN VB
        DIRECTION INOUT ;
        USE ANALOG ;
        PORT
            LAYER Metal3 ;
                RECT 0 5.27 0.96 5.77 ;
        END
    END VB
END vb_fill

MACRO vb_fill1
    CLASS CORE SPACER ;
    ORIGIN 0 0 ;
    SIZE 0.48 BY 30.24 ;
    SYMMETRY X Y ;
    SITE vb_site ;
    PIN VB
        DIRECTION INOUT ;
        USE ANALOG ;
        PORT
            LAYER Metal3 ;
                RECT 0 5.27 0.48 5.77 ;
        END
    END VB
END vb_fill1

MACRO vb_plain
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
        DIRECTION OUTPUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal2 ;
                RECT 1.6 19.28 1.92 25.84 ;
        END
    END Y
    PIN VCC
        DIRECTION INOUT ;
        USE POWER ;
        SHAPE ABUTMENT ;
        PORT
            LAYER Metal1 ;
                RECT 0 29.34 2.4 31.14 ;
        END
    END VCC
    PIN VEE
        DIRECTION INOUT ;
        USE GROUND ;
        SHAPE ABUTMENT ;
        PORT
            LAYER Metal1 ;
                RECT 0 -0.9 2.4 0.9 ;
        END
    END VEE
END vb_plain

MACRO vb_pair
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
        DIRECTION OUTPUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal2 ;
                RECT 1.6 19.28 1.92 25.84 ;
        END
    END Y
    PIN VB
        DIRECTION INPUT ;
        USE ANALOG ;
        PORT
            LAYER Metal3 ;
                RECT 0 5.27 2.4 5.77 ;
        END
    END VB
    PIN VCC
        DIRECTION INOUT ;
        USE POWER ;
        SHAPE ABUTMENT ;
        PORT
            LAYER Metal1 ;
                RECT 0 29.34 2.4 31.14 ;
        END
    END VCC
    PIN VEE
        DIRECTION INOUT ;
        USE GROUND ;
        SHAPE ABUTMENT ;
        PORT
            LAYER Metal1 ;
                RECT 0 -0.9 2.4 0.9 ;
        END
    END VEE
END vb_pair

MACRO vb_bank
    CLASS CORE ;
    ORIGIN 0 0 ;
    SIZE 19.2 BY 30.24 ;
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
        DIRECTION OUTPUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal2 ;
                RECT 1.6 19.28 1.92 25.84 ;
        END
    END Y
    PIN VB
        DIRECTION INPUT ;
        USE ANALOG ;
        PORT
            LAYER Metal3 ;
                RECT 0 5.27 19.2 5.77 ;
        END
    END VB
    PIN VCC
        DIRECTION INOUT ;
        USE POWER ;
        SHAPE ABUTMENT ;
        PORT
            LAYER Metal1 ;
                RECT 0 29.34 19.2 31.14 ;
        END
    END VCC
    PIN VEE
        DIRECTION INOUT ;
        USE GROUND ;
        SHAPE ABUTMENT ;
        PORT
            LAYER Metal1 ;
                RECT 0 -0.9 19.2 0.9 ;
        END
    END VEE
END vb_bank

MACRO vb_span
    CLASS CORE SPACER ;
    ORIGIN 0 0 ;
    SIZE 48 BY 30.24 ;
    SYMMETRY X Y ;
    SITE vb_site ;
    PIN VB
        DIRECTION INOUT ;
        USE ANALOG ;
        PORT
            LAYER Metal3 ;
                RECT 0 5.27 48 5.77 ;
        END
    END VB
END vb_span

END LIBRARY

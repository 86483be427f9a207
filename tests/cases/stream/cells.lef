VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO tiny_buf
    CLASS CORE ;
    ORIGIN 0 0 ;
    SIZE 4.8 BY 6.24 ;
    SYMMETRY X Y ;
    SITE tiny_site ;
    PIN A
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal2 ;
                RECT 0.96 2 1.28 3 ;
        END
    END A
    PIN Y
        DIRECTION OUTPUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal2 ;
                RECT 3.36 2 3.68 3 ;
        END
    END Y
    OBS
        LAYER Metal1 ;
            RECT 0.5 4 4.3 4.5 ;
    END
END tiny_buf

MACRO tiny_latch
    CLASS CORE ;
    ORIGIN 0 0 ;
    SIZE 4.8 BY 6.24 ;
    SYMMETRY X Y ;
    SITE tiny_site ;
    PIN A
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal2 ;
                RECT 0.96 2 1.28 3 ;
        END
    END A
    PIN Y
        DIRECTION OUTPUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal2 ;
                RECT 3.36 2 3.68 3 ;
        END
    END Y
    OBS
        LAYER Metal2 ;
            RECT 2 0.5 2.8 1.5 ;
    END
END tiny_latch

MACRO tiny_nogds
    CLASS CORE ;
    ORIGIN 0 0 ;
    SIZE 4.8 BY 6.24 ;
    SYMMETRY X Y ;
    SITE tiny_site ;
    PIN A
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal2 ;
                RECT 0.96 2 1.28 3 ;
        END
    END A
END tiny_nogds

END LIBRARY

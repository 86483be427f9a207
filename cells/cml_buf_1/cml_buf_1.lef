VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO cml_buf_1
    CLASS CORE  ;
    ORIGIN 0 0 ;
    SIZE 14.4 BY 30.24 ;
    SYMMETRY X Y ;
    SITE cml_site ;
    PIN A
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal1 ;
                RECT 1.04 15.92 2.625 16.24 ;
                RECT 2.625 15.92 4.575 16.98 ;
            LAYER Metal2 ;
                RECT 1.04 15.92 1.36 17.2 ;
        END
    END A
    PIN A_N
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal1 ;
                RECT 8.865 15.92 10.815 16.98 ;
                RECT 10.815 15.92 13.36 16.24 ;
            LAYER Metal2 ;
                RECT 13.04 15.92 13.36 17.2 ;
        END
    END A_N
    PIN Y
        DIRECTION OUTPUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal1 ;
                RECT 8.72 24.08 10.96 26.32 ;
                RECT 8.915 19.01 10.765 20.56 ;
                RECT 8.96 26.32 10.72 27.28 ;
            LAYER Metal2 ;
                RECT 9.2 19.28 10.48 25.84 ;
                RECT 10.48 20.64 10.56 21.12 ;
                RECT 10.56 20.72 13.04 21.04 ;
                RECT 13.04 20.72 13.36 22 ;
        END
    END Y
    PIN Y_N
        DIRECTION OUTPUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal1 ;
                RECT 2.48 24.08 4.72 26.32 ;
                RECT 2.675 19.01 4.525 20.56 ;
                RECT 2.72 26.32 4.48 27.28 ;
            LAYER Metal2 ;
                RECT 1.04 20.72 1.36 22 ;
                RECT 1.36 20.72 2.88 21.04 ;
                RECT 2.88 20.64 2.96 21.12 ;
                RECT 2.96 19.28 4.24 25.84 ;
        END
    END Y_N
    PIN VB
        DIRECTION INPUT ;
        USE ANALOG ;
        PORT
            LAYER Metal1 ;
                RECT 2.48 5.36 2.625 5.68 ;
                RECT 2.625 5.36 4.575 6.42 ;
            LAYER Metal2 ;
                RECT 2.48 5.36 2.8 6.16 ;
            LAYER Metal3 ;
                RECT 0 5.27 14.4 5.77 ;
        END
    END VB
    PIN VCC
        DIRECTION INOUT ;
        USE POWER ;
        SHAPE ABUTMENT ;
        PORT
            LAYER Metal1 ;
                RECT 0 29.34 14.4 31.14 ;
            LAYER TopMetal1 ;
                RECT 0 29.24 14.4 31.24 ;
        END
    END VCC
    PIN VEE
        DIRECTION INOUT ;
        USE GROUND ;
        SHAPE ABUTMENT ;
        PORT
            LAYER Metal1 ;
                RECT 0 -0.9 14.4 0.9 ;
                RECT 1.52 0.9 1.84 1.36 ;
                RECT 1.52 4.4 5.68 4.72 ;
                RECT 1.52 14.96 11.92 15.28 ;
                RECT 8.96 0.9 10.72 1.61 ;
            LAYER Metal2 ;
                RECT 1.52 1.04 1.84 15.28 ;
            LAYER TopMetal1 ;
                RECT 0 -1 14.4 1 ;
        END
    END VEE
    OBS
        LAYER Metal1 ;
            RECT 2.675 8.45 3.44 10 ;
            RECT 3.25 6.655 3.95 8.21 ;
            RECT 3.25 17.215 3.95 18.77 ;
            RECT 3.44 8.45 4.525 10.96 ;
            RECT 4.525 8.72 5.68 10.96 ;
            RECT 7.28 2.48 9.52 4.72 ;
            RECT 7.28 6.32 8.96 8.56 ;
            RECT 7.28 12.08 9.52 14.32 ;
            RECT 8.96 5.36 9.52 8.56 ;
            RECT 9.49 17.215 10.19 18.77 ;
            RECT 9.52 3.34 10.72 4.72 ;
            RECT 9.52 5.36 10.72 6.64 ;
            RECT 9.52 12.89 10.72 14.32 ;
        LAYER Metal2 ;
            RECT 2.675 6.655 3.44 8.21 ;
            RECT 2.675 17.215 4.525 18.77 ;
            RECT 3.44 2.96 4.525 8.21 ;
            RECT 3.92 8.72 4.8 10.48 ;
            RECT 3.92 16.88 9.52 17.215 ;
            RECT 4.525 2.96 4.72 7.12 ;
            RECT 4.525 17.215 8.915 18.16 ;
            RECT 4.72 2.96 4.8 4.32 ;
            RECT 4.8 2.96 9.04 4.24 ;
            RECT 4.8 8.64 4.88 10.48 ;
            RECT 4.88 7.76 5.2 10.48 ;
            RECT 5.2 7.76 5.28 10.08 ;
            RECT 5.28 7.68 5.36 10 ;
            RECT 5.36 6.8 6.16 10 ;
            RECT 6.16 6.8 6.24 9.12 ;
            RECT 6.24 6.8 6.64 9.04 ;
            RECT 6.64 6.8 6.72 8.16 ;
            RECT 6.72 6.8 9.04 8.08 ;
            RECT 7.68 16.8 9.12 16.88 ;
            RECT 7.76 12.56 9.04 16.8 ;
            RECT 8.915 17.215 10.765 18.77 ;
    END
END cml_buf_1
END LIBRARY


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
                RECT 1.04 15.92 1.44 16.24 ;
                RECT 1.44 15.92 1.92 16.24 ;
                RECT 1.92 15.92 2.4 16.24 ;
                RECT 2.4 15.92 3.12 16.24 ;
                RECT 2.625 15.92 4.575 16.98 ;
                RECT 2.625 16.74 4.575 16.98 ;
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
                RECT 8.865 16.74 10.815 16.98 ;
                RECT 10.32 15.92 11.04 16.24 ;
                RECT 11.04 15.92 11.52 16.24 ;
                RECT 11.52 15.92 12 16.24 ;
                RECT 12 15.92 12.48 16.24 ;
                RECT 12.48 15.92 12.96 16.24 ;
                RECT 12.96 15.92 13.36 16.24 ;
            LAYER Metal2 ;
                RECT 13.04 15.92 13.36 17.2 ;
        END
    END A_N
    PIN Y
        DIRECTION OUTPUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal1 ;
                RECT 8.72 24.08 9.12 24.48 ;
                RECT 8.72 24.48 9.12 24.96 ;
                RECT 8.72 24.96 9.12 25.44 ;
                RECT 8.72 25.44 9.12 25.92 ;
                RECT 8.72 25.92 9.36 26.32 ;
                RECT 8.915 19.01 10.765 19.25 ;
                RECT 8.915 19.01 10.765 20.56 ;
                RECT 8.96 26 10.72 27.28 ;
                RECT 8.96 26.96 10.72 27.26 ;
                RECT 9.12 24.08 9.6 24.48 ;
                RECT 9.12 24.48 9.6 24.96 ;
                RECT 9.12 24.96 9.6 25.44 ;
                RECT 9.12 25.44 9.6 26.16 ;
                RECT 9.6 24.08 10.08 24.48 ;
                RECT 9.6 24.48 10.08 24.96 ;
                RECT 9.6 24.96 10.08 25.44 ;
                RECT 9.6 25.44 10.08 26.16 ;
                RECT 10.08 24.08 10.56 24.48 ;
                RECT 10.08 24.48 10.56 24.96 ;
                RECT 10.08 24.96 10.56 25.44 ;
                RECT 10.08 25.44 10.56 26.16 ;
                RECT 10.32 25.92 10.96 26.32 ;
                RECT 10.56 24.08 10.96 24.48 ;
                RECT 10.56 24.48 10.96 24.96 ;
                RECT 10.56 24.96 10.96 25.44 ;
                RECT 10.56 25.44 10.96 25.92 ;
            LAYER Metal2 ;
                RECT 9.2 19.28 9.6 19.68 ;
                RECT 9.2 19.68 9.6 20.16 ;
                RECT 9.2 20.16 9.6 20.64 ;
                RECT 9.2 20.64 9.6 21.12 ;
                RECT 9.2 21.12 9.6 21.6 ;
                RECT 9.2 21.6 9.6 22.08 ;
                RECT 9.2 22.08 9.6 22.56 ;
                RECT 9.2 22.56 9.6 23.04 ;
                RECT 9.2 23.04 9.6 23.52 ;
                RECT 9.2 23.52 9.6 24 ;
                RECT 9.2 24 9.6 24.48 ;
                RECT 9.2 24.48 9.6 24.96 ;
                RECT 9.2 24.96 9.6 25.44 ;
                RECT 9.2 25.44 9.6 25.84 ;
                RECT 9.6 19.28 10.08 19.68 ;
                RECT 9.6 19.68 10.08 20.16 ;
                RECT 9.6 20.16 10.08 20.64 ;
                RECT 9.6 20.64 10.08 21.12 ;
                RECT 9.6 21.12 10.08 21.6 ;
                RECT 9.6 21.6 10.08 22.08 ;
                RECT 9.6 22.08 10.08 22.56 ;
                RECT 9.6 22.56 10.08 23.04 ;
                RECT 9.6 23.04 10.08 23.52 ;
                RECT 9.6 23.52 10.08 24 ;
                RECT 9.6 24 10.08 24.48 ;
                RECT 9.6 24.48 10.08 24.96 ;
                RECT 9.6 24.96 10.08 25.44 ;
                RECT 9.6 25.44 10.08 25.84 ;
                RECT 10.08 19.28 10.48 19.68 ;
                RECT 10.08 19.68 10.48 20.16 ;
                RECT 10.08 20.16 10.48 20.64 ;
                RECT 10.08 20.64 10.56 21.12 ;
                RECT 10.08 21.12 10.48 21.6 ;
                RECT 10.08 21.6 10.48 22.08 ;
                RECT 10.08 22.08 10.48 22.56 ;
                RECT 10.08 22.56 10.48 23.04 ;
                RECT 10.08 23.04 10.48 23.52 ;
                RECT 10.08 23.52 10.48 24 ;
                RECT 10.08 24 10.48 24.48 ;
                RECT 10.08 24.48 10.48 24.96 ;
                RECT 10.08 24.96 10.48 25.44 ;
                RECT 10.08 25.44 10.48 25.84 ;
                RECT 10.56 20.72 11.04 21.04 ;
                RECT 11.04 20.72 11.52 21.04 ;
                RECT 11.52 20.72 12 21.04 ;
                RECT 12 20.72 12.48 21.04 ;
                RECT 12.48 20.72 13.2 21.04 ;
                RECT 13.04 20.72 13.36 22 ;
        END
    END Y
    PIN Y_N
        DIRECTION OUTPUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal1 ;
                RECT 2.48 24.08 2.88 24.48 ;
                RECT 2.48 24.48 2.88 24.96 ;
                RECT 2.48 24.96 2.88 25.44 ;
                RECT 2.48 25.44 2.88 25.92 ;
                RECT 2.48 25.92 3.12 26.32 ;
                RECT 2.675 19.01 4.525 19.25 ;
                RECT 2.675 19.01 4.525 20.56 ;
                RECT 2.72 26 4.48 27.28 ;
                RECT 2.72 26.96 4.48 27.26 ;
                RECT 2.88 24.08 3.36 24.48 ;
                RECT 2.88 24.48 3.36 24.96 ;
                RECT 2.88 24.96 3.36 25.44 ;
                RECT 2.88 25.44 3.36 26.16 ;
                RECT 3.36 24.08 3.84 24.48 ;
                RECT 3.36 24.48 3.84 24.96 ;
                RECT 3.36 24.96 3.84 25.44 ;
                RECT 3.36 25.44 3.84 26.16 ;
                RECT 3.84 24.08 4.32 24.48 ;
                RECT 3.84 24.48 4.32 24.96 ;
                RECT 3.84 24.96 4.32 25.44 ;
                RECT 3.84 25.44 4.32 26.16 ;
                RECT 4.08 25.92 4.72 26.32 ;
                RECT 4.32 24.08 4.72 24.48 ;
                RECT 4.32 24.48 4.72 24.96 ;
                RECT 4.32 24.96 4.72 25.44 ;
                RECT 4.32 25.44 4.72 25.92 ;
            LAYER Metal2 ;
                RECT 1.04 20.72 1.36 22 ;
                RECT 1.2 20.72 1.92 21.04 ;
                RECT 1.92 20.72 2.4 21.04 ;
                RECT 2.4 20.72 2.88 21.04 ;
                RECT 2.88 20.64 3.36 21.12 ;
                RECT 2.96 19.28 3.36 19.68 ;
                RECT 2.96 19.68 3.36 20.16 ;
                RECT 2.96 20.16 3.36 20.64 ;
                RECT 2.96 21.12 3.36 21.6 ;
                RECT 2.96 21.6 3.36 22.08 ;
                RECT 2.96 22.08 3.36 22.56 ;
                RECT 2.96 22.56 3.36 23.04 ;
                RECT 2.96 23.04 3.36 23.52 ;
                RECT 2.96 23.52 3.36 24 ;
                RECT 2.96 24 3.36 24.48 ;
                RECT 2.96 24.48 3.36 24.96 ;
                RECT 2.96 24.96 3.36 25.44 ;
                RECT 2.96 25.44 3.36 25.84 ;
                RECT 3.36 19.28 3.84 19.68 ;
                RECT 3.36 19.68 3.84 20.16 ;
                RECT 3.36 20.16 3.84 20.64 ;
                RECT 3.36 20.64 3.84 21.12 ;
                RECT 3.36 21.12 3.84 21.6 ;
                RECT 3.36 21.6 3.84 22.08 ;
                RECT 3.36 22.08 3.84 22.56 ;
                RECT 3.36 22.56 3.84 23.04 ;
                RECT 3.36 23.04 3.84 23.52 ;
                RECT 3.36 23.52 3.84 24 ;
                RECT 3.36 24 3.84 24.48 ;
                RECT 3.36 24.48 3.84 24.96 ;
                RECT 3.36 24.96 3.84 25.44 ;
                RECT 3.36 25.44 3.84 25.84 ;
                RECT 3.84 19.28 4.24 19.68 ;
                RECT 3.84 19.68 4.24 20.16 ;
                RECT 3.84 20.16 4.24 20.64 ;
                RECT 3.84 20.64 4.24 21.12 ;
                RECT 3.84 21.12 4.24 21.6 ;
                RECT 3.84 21.6 4.24 22.08 ;
                RECT 3.84 22.08 4.24 22.56 ;
                RECT 3.84 22.56 4.24 23.04 ;
                RECT 3.84 23.04 4.24 23.52 ;
                RECT 3.84 23.52 4.24 24 ;
                RECT 3.84 24 4.24 24.48 ;
                RECT 3.84 24.48 4.24 24.96 ;
                RECT 3.84 24.96 4.24 25.44 ;
                RECT 3.84 25.44 4.24 25.84 ;
        END
    END Y_N
    PIN VB
        DIRECTION INPUT ;
        USE ANALOG ;
        PORT
            LAYER Metal1 ;
                RECT 2.625 5.36 4.575 6.42 ;
                RECT 2.625 6.18 4.575 6.42 ;
                RECT 4.08 5.36 4.8 5.68 ;
                RECT 4.8 5.36 5.2 5.68 ;
            LAYER Metal2 ;
                RECT 4.88 5.36 5.28 5.68 ;
                RECT 5.28 5.36 5.68 5.68 ;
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
                RECT 2.72 29.34 4.48 29.64 ;
                RECT 8.96 29.34 10.72 29.64 ;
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
                RECT 1.52 0.72 1.84 1.36 ;
                RECT 1.52 4.4 5.68 4.72 ;
                RECT 1.52 14.96 5.68 15.28 ;
                RECT 2.72 0.6 4.48 0.9 ;
                RECT 5.52 14.96 6.24 15.28 ;
                RECT 6.24 14.96 6.72 15.28 ;
                RECT 6.72 14.96 7.2 15.28 ;
                RECT 7.2 14.96 7.92 15.28 ;
                RECT 7.76 14.96 11.92 15.28 ;
            LAYER Metal2 ;
                RECT 1.52 1.04 1.84 1.44 ;
                RECT 1.52 1.44 1.84 1.92 ;
                RECT 1.52 1.92 1.84 2.4 ;
                RECT 1.52 2.4 1.84 2.88 ;
                RECT 1.52 2.88 1.84 3.36 ;
                RECT 1.52 3.36 1.84 3.84 ;
                RECT 1.52 3.84 1.84 4.32 ;
                RECT 1.52 4.32 1.84 4.8 ;
                RECT 1.52 4.8 1.84 5.28 ;
                RECT 1.52 5.28 1.84 5.76 ;
                RECT 1.52 5.76 1.84 6.24 ;
                RECT 1.52 6.24 1.84 6.72 ;
                RECT 1.52 6.72 1.84 7.2 ;
                RECT 1.52 7.2 1.84 7.68 ;
                RECT 1.52 7.68 1.84 8.16 ;
                RECT 1.52 8.16 1.84 8.64 ;
                RECT 1.52 8.64 1.84 9.12 ;
                RECT 1.52 9.12 1.84 9.6 ;
                RECT 1.52 9.6 1.84 10.08 ;
                RECT 1.52 10.08 1.84 10.56 ;
                RECT 1.52 10.56 1.84 11.04 ;
                RECT 1.52 11.04 1.84 11.52 ;
                RECT 1.52 11.52 1.84 12 ;
                RECT 1.52 12 1.84 12.48 ;
                RECT 1.52 12.48 1.84 12.96 ;
                RECT 1.52 12.96 1.84 13.44 ;
                RECT 1.52 13.44 1.84 13.92 ;
                RECT 1.52 13.92 1.84 14.4 ;
                RECT 1.52 14.4 1.84 14.88 ;
                RECT 1.52 14.88 1.84 15.28 ;
            LAYER TopMetal1 ;
                RECT 0 -1 14.4 1 ;
        END
    END VEE
    OBS
        LAYER Metal1 ;
            RECT 2.675 8.45 4.525 8.69 ;
            RECT 2.675 8.45 4.525 10 ;
            RECT 2.72 2.48 4.48 3.76 ;
            RECT 2.72 2.63 4.48 2.93 ;
            RECT 3.25 6.655 3.95 8.21 ;
            RECT 3.25 17.215 3.95 18.77 ;
            RECT 3.44 9.84 3.84 10.56 ;
            RECT 3.44 10.56 3.84 10.96 ;
            RECT 3.84 9.84 4.32 10.56 ;
            RECT 3.84 10.56 4.32 10.96 ;
            RECT 4.08 8.72 4.8 9.12 ;
            RECT 4.08 9.12 4.8 9.6 ;
            RECT 4.08 9.6 4.8 10.08 ;
            RECT 4.32 10.08 4.8 10.56 ;
            RECT 4.32 10.56 4.8 10.96 ;
            RECT 4.8 8.72 5.28 9.12 ;
            RECT 4.8 9.12 5.28 9.6 ;
            RECT 4.8 9.6 5.28 10.08 ;
            RECT 4.8 10.08 5.28 10.56 ;
            RECT 4.8 10.56 5.28 10.96 ;
            RECT 5.28 8.72 5.68 9.12 ;
            RECT 5.28 9.12 5.68 9.6 ;
            RECT 5.28 9.6 5.68 10.08 ;
            RECT 5.28 10.08 5.68 10.56 ;
            RECT 5.28 10.56 5.68 10.96 ;
            RECT 7.28 6.32 7.68 6.72 ;
            RECT 7.28 6.72 7.68 7.2 ;
            RECT 7.28 7.2 7.68 7.68 ;
            RECT 7.28 7.68 7.68 8.16 ;
            RECT 7.28 8.16 7.68 8.56 ;
            RECT 7.28 12.08 7.68 12.48 ;
            RECT 7.28 12.48 7.68 12.96 ;
            RECT 7.28 12.96 7.68 13.44 ;
            RECT 7.28 13.44 7.68 13.92 ;
            RECT 7.28 13.92 7.68 14.32 ;
            RECT 7.68 6.32 8.16 6.72 ;
            RECT 7.68 6.72 8.16 7.2 ;
            RECT 7.68 7.2 8.16 7.68 ;
            RECT 7.68 7.68 8.16 8.16 ;
            RECT 7.68 8.16 8.16 8.56 ;
            RECT 7.68 12.08 8.16 12.48 ;
            RECT 7.68 12.48 8.16 12.96 ;
            RECT 7.68 12.96 8.16 13.44 ;
            RECT 7.68 13.44 8.16 13.92 ;
            RECT 7.68 13.92 8.16 14.32 ;
            RECT 8.16 6.32 8.64 6.72 ;
            RECT 8.16 6.72 8.64 7.2 ;
            RECT 8.16 7.2 8.64 7.68 ;
            RECT 8.16 7.68 8.64 8.16 ;
            RECT 8.16 8.16 8.64 8.56 ;
            RECT 8.16 12.08 8.64 12.48 ;
            RECT 8.16 12.48 8.64 12.96 ;
            RECT 8.16 12.96 8.64 13.44 ;
            RECT 8.16 13.44 8.64 13.92 ;
            RECT 8.16 13.92 8.64 14.32 ;
            RECT 8.64 6.32 9.36 6.72 ;
            RECT 8.64 6.72 9.12 7.2 ;
            RECT 8.64 7.2 9.12 7.68 ;
            RECT 8.64 7.68 9.12 8.16 ;
            RECT 8.64 8.16 9.12 8.56 ;
            RECT 8.64 12.08 9.12 12.48 ;
            RECT 8.64 12.48 9.12 12.96 ;
            RECT 8.64 12.96 9.36 13.44 ;
            RECT 8.64 13.44 9.36 13.92 ;
            RECT 8.64 13.92 9.36 14.32 ;
            RECT 8.96 5.36 10.72 6.64 ;
            RECT 8.96 6.33 10.72 6.63 ;
            RECT 8.96 12.89 10.72 13.19 ;
            RECT 8.96 12.89 10.72 14.32 ;
            RECT 9.12 6.48 9.52 7.2 ;
            RECT 9.12 7.2 9.52 7.68 ;
            RECT 9.12 7.68 9.52 8.16 ;
            RECT 9.12 8.16 9.52 8.56 ;
            RECT 9.12 12.08 9.52 12.48 ;
            RECT 9.12 12.48 9.52 13.2 ;
            RECT 9.49 17.215 10.19 18.77 ;
        LAYER Metal2 ;
            RECT 2.675 6.655 4.525 8.21 ;
            RECT 2.675 17.215 4.525 18.77 ;
            RECT 2.96 2.48 3.36 2.88 ;
            RECT 2.96 2.88 3.36 3.36 ;
            RECT 2.96 3.36 3.36 3.84 ;
            RECT 2.96 3.84 3.36 4.32 ;
            RECT 2.96 4.32 3.36 4.8 ;
            RECT 2.96 4.8 3.36 5.28 ;
            RECT 2.96 5.28 3.36 5.76 ;
            RECT 2.96 5.76 3.36 6.24 ;
            RECT 2.96 6.24 3.36 6.96 ;
            RECT 3.36 2.48 3.84 2.88 ;
            RECT 3.36 2.88 3.84 3.36 ;
            RECT 3.36 3.36 3.84 3.84 ;
            RECT 3.36 3.84 3.84 4.32 ;
            RECT 3.36 4.32 3.84 4.8 ;
            RECT 3.36 4.8 3.84 5.28 ;
            RECT 3.36 5.28 3.84 5.76 ;
            RECT 3.36 5.76 3.84 6.24 ;
            RECT 3.36 6.24 3.84 6.96 ;
            RECT 3.84 2.48 4.24 2.88 ;
            RECT 3.84 2.88 4.24 3.36 ;
            RECT 3.84 3.36 4.24 3.84 ;
            RECT 3.84 3.84 4.24 4.32 ;
            RECT 3.84 4.32 4.24 4.8 ;
            RECT 3.84 4.8 4.24 5.28 ;
            RECT 3.84 5.28 4.24 5.76 ;
            RECT 3.84 5.76 4.24 6.24 ;
            RECT 3.84 6.24 4.24 6.96 ;
            RECT 3.92 8.72 4.32 9.12 ;
            RECT 3.92 9.12 4.32 9.6 ;
            RECT 3.92 9.6 4.32 10.08 ;
            RECT 3.92 10.08 4.32 10.48 ;
            RECT 3.92 16.88 4.32 17.52 ;
            RECT 4.08 17.28 4.8 17.76 ;
            RECT 4.08 17.76 4.8 18.16 ;
            RECT 4.32 8.72 4.8 9.12 ;
            RECT 4.32 9.12 4.8 9.6 ;
            RECT 4.32 9.6 4.8 10.08 ;
            RECT 4.32 10.08 4.8 10.48 ;
            RECT 4.32 16.88 4.8 17.28 ;
            RECT 4.8 8.64 5.28 9.12 ;
            RECT 4.8 9.12 5.28 9.6 ;
            RECT 4.8 9.6 5.28 10.08 ;
            RECT 4.8 10.08 5.2 10.48 ;
            RECT 4.8 16.88 5.28 17.28 ;
            RECT 4.8 17.28 5.28 17.76 ;
            RECT 4.8 17.76 5.28 18.16 ;
            RECT 4.88 6.8 5.28 7.2 ;
            RECT 4.88 7.2 5.28 7.68 ;
            RECT 4.88 7.68 5.28 8.16 ;
            RECT 4.88 8.16 5.28 8.64 ;
            RECT 5.28 6.8 5.76 7.2 ;
            RECT 5.28 7.2 5.76 7.68 ;
            RECT 5.28 7.68 5.76 8.16 ;
            RECT 5.28 8.16 5.76 8.64 ;
            RECT 5.28 8.64 5.76 9.12 ;
            RECT 5.28 9.12 5.76 9.6 ;
            RECT 5.28 9.6 5.76 10 ;
            RECT 5.28 16.88 5.76 17.28 ;
            RECT 5.28 17.28 5.76 17.76 ;
            RECT 5.28 17.76 5.76 18.16 ;
            RECT 5.76 6.8 6.24 7.2 ;
            RECT 5.76 7.2 6.24 7.68 ;
            RECT 5.76 7.68 6.24 8.16 ;
            RECT 5.76 8.16 6.16 8.64 ;
            RECT 5.76 8.64 6.16 9.12 ;
            RECT 5.76 9.12 6.16 9.6 ;
            RECT 5.76 9.6 6.16 10 ;
            RECT 5.76 16.88 6.24 17.28 ;
            RECT 5.76 17.28 6.24 17.76 ;
            RECT 5.76 17.76 6.24 18.16 ;
            RECT 6.24 6.8 6.72 7.2 ;
            RECT 6.24 7.2 6.72 7.68 ;
            RECT 6.24 7.68 6.72 8.08 ;
            RECT 6.24 16.88 6.72 17.28 ;
            RECT 6.24 17.28 6.72 17.76 ;
            RECT 6.24 17.76 6.72 18.16 ;
            RECT 6.72 6.8 7.2 7.2 ;
            RECT 6.72 7.2 7.2 7.68 ;
            RECT 6.72 7.68 7.2 8.08 ;
            RECT 6.72 16.88 7.2 17.28 ;
            RECT 6.72 17.28 7.2 17.76 ;
            RECT 6.72 17.76 7.2 18.16 ;
            RECT 7.2 6.8 7.68 7.2 ;
            RECT 7.2 7.2 7.68 7.68 ;
            RECT 7.2 7.68 7.68 8.08 ;
            RECT 7.2 16.88 7.68 17.28 ;
            RECT 7.2 17.28 7.68 17.76 ;
            RECT 7.2 17.76 7.68 18.16 ;
            RECT 7.68 6.8 8.16 7.2 ;
            RECT 7.68 7.2 8.16 7.68 ;
            RECT 7.68 7.68 8.16 8.08 ;
            RECT 7.68 16.8 8.16 17.28 ;
            RECT 7.68 17.28 8.16 17.76 ;
            RECT 7.68 17.76 8.16 18.16 ;
            RECT 7.76 12.56 8.16 12.96 ;
            RECT 7.76 12.96 8.16 13.44 ;
            RECT 7.76 13.44 8.16 13.92 ;
            RECT 7.76 13.92 8.16 14.4 ;
            RECT 7.76 14.4 8.16 14.88 ;
            RECT 7.76 14.88 8.16 15.36 ;
            RECT 7.76 15.36 8.16 15.84 ;
            RECT 7.76 15.84 8.16 16.32 ;
            RECT 7.76 16.32 8.16 16.8 ;
            RECT 8.16 6.8 8.64 7.2 ;
            RECT 8.16 7.2 8.64 7.68 ;
            RECT 8.16 7.68 8.64 8.08 ;
            RECT 8.16 12.56 8.64 12.96 ;
            RECT 8.16 12.96 8.64 13.44 ;
            RECT 8.16 13.44 8.64 13.92 ;
            RECT 8.16 13.92 8.64 14.4 ;
            RECT 8.16 14.4 8.64 14.88 ;
            RECT 8.16 14.88 8.64 15.36 ;
            RECT 8.16 15.36 8.64 15.84 ;
            RECT 8.16 15.84 8.64 16.32 ;
            RECT 8.16 16.32 8.64 16.8 ;
            RECT 8.16 16.8 8.64 17.28 ;
            RECT 8.16 17.28 8.64 17.76 ;
            RECT 8.16 17.76 8.64 18.16 ;
            RECT 8.64 6.8 9.04 7.2 ;
            RECT 8.64 7.2 9.04 7.68 ;
            RECT 8.64 7.68 9.04 8.08 ;
            RECT 8.64 12.56 9.04 12.96 ;
            RECT 8.64 12.96 9.04 13.44 ;
            RECT 8.64 13.44 9.04 13.92 ;
            RECT 8.64 13.92 9.04 14.4 ;
            RECT 8.64 14.4 9.04 14.88 ;
            RECT 8.64 14.88 9.04 15.36 ;
            RECT 8.64 15.36 9.04 15.84 ;
            RECT 8.64 15.84 9.04 16.32 ;
            RECT 8.64 16.32 9.04 16.8 ;
            RECT 8.64 16.8 9.12 17.28 ;
            RECT 8.64 17.28 9.36 17.76 ;
            RECT 8.64 17.76 9.36 18.16 ;
            RECT 8.915 17.215 10.765 18.77 ;
            RECT 9.12 16.88 9.52 17.52 ;
    END
END cml_buf_1
END LIBRARY


VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO cml_bufef_1
    CLASS CORE  ;
    ORIGIN 0 0 ;
    SIZE 37.44 BY 30.24 ;
    SYMMETRY X Y ;
    SITE cml_site ;
    PIN A
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal1 ;
                RECT 11.12 15.92 14.625 16.24 ;
                RECT 14.625 15.92 16.575 16.98 ;
            LAYER Metal2 ;
                RECT 1.04 15.92 1.36 17.2 ;
                RECT 1.36 15.92 11.44 16.24 ;
        END
    END A
    PIN A_N
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal1 ;
                RECT 20.865 15.92 22.815 16.98 ;
                RECT 22.815 15.92 26.32 16.24 ;
            LAYER Metal2 ;
                RECT 26 15.92 36.08 16.24 ;
                RECT 36.08 15.92 36.4 17.2 ;
        END
    END A_N
    PIN Y
        DIRECTION OUTPUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal1 ;
                RECT 27.73 17.215 28.43 18.77 ;
                RECT 29.36 18.32 32.15 20.08 ;
                RECT 32.15 18.32 32.56 21.04 ;
                RECT 32.56 19.67 33.61 21.04 ;
                RECT 33.61 20.72 36.4 21.04 ;
            LAYER Metal2 ;
                RECT 27.155 17.215 27.92 18.77 ;
                RECT 27.92 17.215 29.005 19.6 ;
                RECT 29.005 18.32 30.64 19.6 ;
                RECT 36.08 20.72 36.4 22 ;
        END
    END Y
    PIN Y_N
        DIRECTION OUTPUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal1 ;
                RECT 1.04 20.72 3.35 21.04 ;
                RECT 3.35 19.67 4.4 21.04 ;
                RECT 4.4 18.32 4.81 21.04 ;
                RECT 4.81 18.32 6.64 20.08 ;
                RECT 9.01 17.215 9.71 18.77 ;
            LAYER Metal2 ;
                RECT 1.04 20.72 1.36 22 ;
                RECT 4.88 18.32 8.435 19.6 ;
                RECT 8.435 17.215 9.52 19.6 ;
                RECT 9.52 17.215 10.285 18.77 ;
        END
    END Y_N
    PIN VB
        DIRECTION INPUT ;
        USE ANALOG ;
        PORT
            LAYER Metal1 ;
                RECT 14.48 5.36 14.625 5.68 ;
                RECT 14.625 5.36 16.575 6.42 ;
            LAYER Metal2 ;
                RECT 14.48 5.36 14.8 6.16 ;
            LAYER Metal3 ;
                RECT 0 5.27 37.44 5.77 ;
        END
    END VB
    PIN VCC
        DIRECTION INOUT ;
        USE POWER ;
        SHAPE ABUTMENT ;
        PORT
            LAYER Metal1 ;
                RECT 0 29.34 37.44 31.14 ;
                RECT 7.28 20.24 8.435 22 ;
                RECT 7.28 27.92 9.04 29.34 ;
                RECT 8.435 19.01 9.04 22 ;
                RECT 9.04 19.01 10.285 20.56 ;
                RECT 26 20.24 27.155 22 ;
                RECT 26 27.92 27.76 29.34 ;
                RECT 27.155 19.01 27.76 22 ;
                RECT 27.76 19.01 29.005 20.56 ;
            LAYER Metal2 ;
                RECT 7.28 20.24 8.56 29.2 ;
                RECT 26 20.24 27.28 29.2 ;
            LAYER TopMetal1 ;
                RECT 0 29.24 37.44 31.24 ;
        END
    END VCC
    PIN VEE
        DIRECTION INOUT ;
        USE GROUND ;
        SHAPE ABUTMENT ;
        PORT
            LAYER Metal1 ;
                RECT 0 -0.9 37.44 0.9 ;
                RECT 3.35 0.9 4.81 1.61 ;
                RECT 7.28 14.96 30.16 15.28 ;
                RECT 13.52 0.9 13.84 1.36 ;
                RECT 13.52 4.4 17.68 4.72 ;
                RECT 24.32 0.9 26.08 1.61 ;
                RECT 32.15 0.9 33.61 1.61 ;
            LAYER Metal2 ;
                RECT 13.52 1.04 13.84 15.28 ;
            LAYER TopMetal1 ;
                RECT 0 -1 37.44 1 ;
        END
    END VEE
    OBS
        LAYER Metal1 ;
            RECT 8.385 15.92 10.16 16.98 ;
            RECT 10.16 15.92 10.335 18.64 ;
            RECT 10.335 16.4 10.48 18.64 ;
            RECT 10.48 18.24 10.56 18.64 ;
            RECT 10.56 18.32 10.64 18.72 ;
            RECT 10.64 18.32 10.96 19.6 ;
            RECT 10.96 19.2 11.04 19.6 ;
            RECT 11.04 19.28 14.675 19.6 ;
            RECT 14.48 20.24 16.72 22.48 ;
            RECT 14.675 8.45 15.44 10 ;
            RECT 14.675 19.01 16.525 20.24 ;
            RECT 14.72 26 16.48 27.28 ;
            RECT 15.25 6.655 15.95 8.21 ;
            RECT 15.25 17.215 15.95 18.77 ;
            RECT 15.44 8.45 16.525 10.96 ;
            RECT 16.525 8.72 17.68 10.96 ;
            RECT 19.28 6.32 20.96 8.56 ;
            RECT 19.28 12.08 21.52 14.32 ;
            RECT 20.72 20.24 22.96 22.48 ;
            RECT 20.915 19.01 22.765 20.24 ;
            RECT 20.96 5.36 21.52 8.56 ;
            RECT 20.96 26 22.72 27.28 ;
            RECT 21.49 17.215 22.19 18.77 ;
            RECT 21.52 5.36 22.72 6.64 ;
            RECT 21.52 12.89 22.72 14.32 ;
            RECT 22.765 19.28 26.4 19.6 ;
            RECT 23.12 4.4 24.32 6.64 ;
            RECT 24.32 3.34 25.36 6.64 ;
            RECT 25.36 3.34 26.08 4.72 ;
            RECT 26.4 19.2 26.48 19.6 ;
            RECT 26.48 18.32 26.8 19.6 ;
            RECT 26.8 18.32 26.88 18.72 ;
            RECT 26.88 18.24 26.96 18.64 ;
            RECT 26.96 16.4 27.105 18.64 ;
            RECT 27.105 15.92 27.28 18.64 ;
            RECT 27.28 15.92 29.055 16.98 ;
        LAYER Metal2 ;
            RECT 14.675 6.655 15.44 8.21 ;
            RECT 14.675 17.215 16.525 18.77 ;
            RECT 14.96 20.72 16.24 27.28 ;
            RECT 15.44 4.88 16.525 8.21 ;
            RECT 15.92 8.72 16.8 10.48 ;
            RECT 15.92 16.88 21.52 17.215 ;
            RECT 16.525 4.88 16.72 7.12 ;
            RECT 16.525 17.215 20.915 18.16 ;
            RECT 16.72 4.88 16.8 6.24 ;
            RECT 16.8 4.88 24.88 6.16 ;
            RECT 16.8 8.64 16.88 10.48 ;
            RECT 16.88 7.76 17.2 10.48 ;
            RECT 17.2 7.76 17.28 10.08 ;
            RECT 17.28 7.68 17.36 10 ;
            RECT 17.36 6.8 18.16 10 ;
            RECT 18.16 6.8 18.24 9.12 ;
            RECT 18.24 6.8 18.64 9.04 ;
            RECT 18.64 6.8 18.72 8.16 ;
            RECT 18.72 6.8 21.04 8.08 ;
            RECT 19.68 16.8 21.12 16.88 ;
            RECT 19.76 12.56 21.04 16.8 ;
            RECT 20.915 17.215 22.765 18.77 ;
            RECT 21.2 20.72 22.48 27.28 ;
    END
END cml_bufef_1
END LIBRARY


VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO cml_latch_1
    CLASS CORE  ;
    ORIGIN 0 0 ;
    SIZE 27.84 BY 30.24 ;
    SYMMETRY X Y ;
    SITE cml_site ;
    PIN D
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal1 ;
                RECT 1.52 15.92 2.625 16.24 ;
                RECT 2.625 15.92 4.575 16.98 ;
            LAYER Metal2 ;
                RECT 1.52 15.92 1.84 17.2 ;
        END
    END D
    PIN D_N
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal1 ;
                RECT 8.865 15.92 10.815 16.98 ;
                RECT 10.815 15.92 13.84 16.24 ;
                RECT 13.52 14 26.32 14.32 ;
            LAYER Metal2 ;
                RECT 13.52 14 13.84 16.24 ;
                RECT 26 14 26.32 17.2 ;
        END
    END D_N
    PIN CLK
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal1 ;
                RECT 1.52 5.36 5.505 5.68 ;
                RECT 5.505 5.36 7.455 6.42 ;
            LAYER Metal2 ;
                RECT 1.52 5.36 1.84 6.64 ;
        END
    END CLK
    PIN CLK_N
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal1 ;
                RECT 17.985 5.36 19.935 6.42 ;
                RECT 19.935 5.84 21.12 6.16 ;
                RECT 21.12 5.84 21.2 6.24 ;
                RECT 21.2 5.84 21.52 7.6 ;
                RECT 21.52 7.2 21.6 7.6 ;
                RECT 21.6 7.28 26.32 7.6 ;
            LAYER Metal2 ;
                RECT 26 5.36 26.32 7.6 ;
        END
    END CLK_N
    PIN Q
        DIRECTION OUTPUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal1 ;
                RECT 8.915 19.01 10.16 20.56 ;
                RECT 10.16 19.01 10.765 22.48 ;
                RECT 10.765 20.24 12.4 22.48 ;
                RECT 14.48 16.4 15.105 16.72 ;
                RECT 15.105 15.92 17.055 16.98 ;
                RECT 16.88 25.04 19.12 27.28 ;
                RECT 19.12 26 19.84 27.28 ;
                RECT 19.76 19.76 21.395 22 ;
                RECT 21.395 19.01 22 22 ;
                RECT 22 19.01 23.245 20.56 ;
                RECT 23.245 20.24 26.32 20.56 ;
            LAYER Metal2 ;
                RECT 10.64 20.72 17.28 22 ;
                RECT 14.4 20.64 14.88 20.72 ;
                RECT 14.48 16.4 14.8 20.64 ;
                RECT 17.28 20.72 17.36 22.08 ;
                RECT 17.36 20.72 18.24 26.8 ;
                RECT 18.24 20.64 18.32 26.8 ;
                RECT 18.32 20.24 18.64 26.8 ;
                RECT 18.64 20.24 18.72 21.6 ;
                RECT 18.72 20.24 21.52 21.52 ;
                RECT 26 20.24 26.32 22 ;
        END
    END Q
    PIN Q_N
        DIRECTION OUTPUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal1 ;
                RECT 1.52 20.24 3.92 20.56 ;
                RECT 2.675 19.01 4.525 20.24 ;
                RECT 3.92 20.24 6.16 22.48 ;
                RECT 4.4 25.04 6.64 27.28 ;
                RECT 6.64 26 7.36 27.28 ;
                RECT 13.52 20.24 15.155 24.4 ;
                RECT 15.155 19.01 15.76 24.4 ;
                RECT 15.76 19.01 17.005 20.56 ;
                RECT 17.005 19.28 18.72 19.6 ;
                RECT 18.72 19.2 19.12 19.6 ;
                RECT 18.8 18.8 19.2 19.2 ;
                RECT 19.2 18.8 20.64 19.12 ;
                RECT 20.64 18.72 21.04 19.12 ;
                RECT 20.72 18.32 21.12 18.72 ;
                RECT 21.12 18.24 21.2 18.64 ;
                RECT 21.2 16.4 21.345 18.64 ;
                RECT 21.345 15.92 21.52 18.64 ;
                RECT 21.52 15.92 23.295 16.98 ;
            LAYER Metal2 ;
                RECT 1.52 20.24 1.84 22 ;
                RECT 4.4 20.72 4.8 22 ;
                RECT 4.8 20.72 4.88 22.08 ;
                RECT 4.88 20.72 6.16 26.8 ;
                RECT 6.16 22.56 6.24 24 ;
                RECT 6.24 22.64 15.28 23.92 ;
        END
    END Q_N
    PIN VB
        DIRECTION INPUT ;
        USE ANALOG ;
        PORT
            LAYER Metal1 ;
                RECT 11.6 5.36 11.745 5.68 ;
                RECT 11.745 5.36 13.695 6.42 ;
            LAYER Metal2 ;
                RECT 11.12 5.36 11.92 5.68 ;
            LAYER Metal3 ;
                RECT 0 5.27 27.84 5.77 ;
        END
    END VB
    PIN VCC
        DIRECTION INOUT ;
        USE POWER ;
        SHAPE ABUTMENT ;
        PORT
            LAYER Metal1 ;
                RECT 0 29.34 27.84 31.14 ;
            LAYER TopMetal1 ;
                RECT 0 29.24 27.84 31.24 ;
        END
    END VCC
    PIN VEE
        DIRECTION INOUT ;
        USE GROUND ;
        SHAPE ABUTMENT ;
        PORT
            LAYER Metal1 ;
                RECT 0 -0.9 27.84 0.9 ;
                RECT 1.52 14.96 24.4 15.28 ;
                RECT 2.48 0.9 2.8 1.36 ;
                RECT 2.48 4.4 14.8 4.72 ;
                RECT 16.88 0.9 17.2 4.72 ;
                RECT 17.2 4.4 21.04 4.72 ;
                RECT 23.84 0.9 25.6 1.61 ;
            LAYER Metal2 ;
                RECT 2.48 1.04 2.8 15.28 ;
            LAYER TopMetal1 ;
                RECT 0 -1 27.84 1 ;
        END
    END VEE
    OBS
        LAYER Metal1 ;
            RECT 3.25 17.215 3.95 18.77 ;
            RECT 4.4 8.72 5.555 10.96 ;
            RECT 5.555 8.45 6.64 10.96 ;
            RECT 6.13 6.655 6.83 8.21 ;
            RECT 6.64 8.45 7.405 10 ;
            RECT 9.49 17.215 10.19 18.77 ;
            RECT 10.64 8.72 14.8 10.96 ;
            RECT 11.795 8.45 13.645 8.72 ;
            RECT 12.37 6.655 13.07 8.21 ;
            RECT 15.73 17.215 16.43 18.77 ;
            RECT 17.36 9.2 18.035 11.44 ;
            RECT 18.035 8.45 19.6 11.44 ;
            RECT 18.61 6.655 19.31 8.21 ;
            RECT 19.6 8.45 19.885 10 ;
            RECT 21.97 17.215 22.67 18.77 ;
            RECT 22.16 4.4 23.84 6.64 ;
            RECT 23.84 3.34 24.4 6.64 ;
            RECT 24.4 3.34 25.6 4.72 ;
        LAYER Metal2 ;
            RECT 2.675 17.215 4.525 18.77 ;
            RECT 3.92 16.4 9.52 17.215 ;
            RECT 4.525 17.215 8.915 17.68 ;
            RECT 4.8 16.32 6.24 16.4 ;
            RECT 4.88 9.2 6.16 16.32 ;
            RECT 5.555 6.655 6.8 8.21 ;
            RECT 6.8 6.655 7.405 9.04 ;
            RECT 7.405 7.76 10.08 9.04 ;
            RECT 8.915 17.215 10.765 18.77 ;
            RECT 10.08 7.76 10.16 9.12 ;
            RECT 10.16 7.76 11.04 10 ;
            RECT 11.04 7.76 11.12 10.08 ;
            RECT 11.12 7.76 11.44 10.48 ;
            RECT 11.44 8.64 11.52 10.48 ;
            RECT 11.52 8.72 12.4 10.48 ;
            RECT 11.795 6.655 12.56 8.21 ;
            RECT 12.56 4.88 13.645 8.21 ;
            RECT 13.04 8.72 13.92 10.48 ;
            RECT 13.645 4.88 13.84 7.12 ;
            RECT 13.84 4.88 13.92 6.24 ;
            RECT 13.92 4.88 23.92 6.16 ;
            RECT 13.92 8.64 14 10.48 ;
            RECT 14 7.76 14.32 10.48 ;
            RECT 14.32 7.76 14.4 10.08 ;
            RECT 14.4 7.76 15.28 10 ;
            RECT 15.155 17.215 17.005 18.77 ;
            RECT 15.28 7.76 15.36 9.12 ;
            RECT 15.36 7.76 18.035 9.04 ;
            RECT 16.4 16.4 22 17.215 ;
            RECT 17.005 17.215 21.395 17.68 ;
            RECT 17.76 16.32 19.2 16.4 ;
            RECT 17.84 9.68 19.12 16.32 ;
            RECT 18.035 6.655 18.64 9.04 ;
            RECT 18.64 6.655 19.885 8.21 ;
            RECT 21.395 17.215 23.245 18.77 ;
    END
END cml_latch_1
END LIBRARY


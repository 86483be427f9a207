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
                RECT 1.52 15.92 1.92 16.24 ;
                RECT 1.92 15.92 2.4 16.24 ;
                RECT 2.4 15.92 3.12 16.24 ;
                RECT 2.625 15.92 4.575 16.98 ;
                RECT 2.625 16.74 4.575 16.98 ;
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
                RECT 8.865 16.74 10.815 16.98 ;
                RECT 10.32 15.92 11.04 16.24 ;
                RECT 11.04 15.92 11.52 16.24 ;
                RECT 11.52 15.92 12 16.24 ;
                RECT 12 15.92 12.48 16.24 ;
                RECT 12.48 15.92 12.96 16.24 ;
                RECT 12.96 15.92 13.44 16.24 ;
                RECT 13.44 15.92 13.84 16.24 ;
                RECT 13.52 14 13.92 14.32 ;
                RECT 13.92 14 14.4 14.32 ;
                RECT 14.4 14 14.88 14.32 ;
                RECT 14.88 14 15.36 14.32 ;
                RECT 15.36 14 15.84 14.32 ;
                RECT 15.84 14 16.32 14.32 ;
                RECT 16.32 14 16.8 14.32 ;
                RECT 16.8 14 17.28 14.32 ;
                RECT 17.28 14 17.76 14.32 ;
                RECT 17.76 14 18.24 14.32 ;
                RECT 18.24 14 18.72 14.32 ;
                RECT 18.72 14 19.2 14.32 ;
                RECT 19.2 14 19.68 14.32 ;
                RECT 19.68 14 20.16 14.32 ;
                RECT 20.16 14 20.64 14.32 ;
                RECT 20.64 14 21.12 14.32 ;
                RECT 21.12 14 21.6 14.32 ;
                RECT 21.6 14 22.08 14.32 ;
                RECT 22.08 14 22.56 14.32 ;
                RECT 22.56 14 23.04 14.32 ;
                RECT 23.04 14 23.52 14.32 ;
                RECT 23.52 14 24 14.32 ;
                RECT 24 14 24.48 14.32 ;
                RECT 24.48 14 24.96 14.32 ;
                RECT 24.96 14 25.44 14.32 ;
                RECT 25.44 14 25.92 14.32 ;
                RECT 25.92 14 26.32 14.32 ;
            LAYER Metal2 ;
                RECT 13.52 14 13.84 14.4 ;
                RECT 13.52 14.4 13.84 14.88 ;
                RECT 13.52 14.88 13.84 15.36 ;
                RECT 13.52 15.36 13.84 15.84 ;
                RECT 13.52 15.84 13.84 16.24 ;
                RECT 26 14 26.32 14.4 ;
                RECT 26 14.4 26.32 14.88 ;
                RECT 26 14.88 26.32 15.36 ;
                RECT 26 15.36 26.32 16.08 ;
                RECT 26 15.92 26.32 17.2 ;
        END
    END D_N
    PIN CLK
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal1 ;
                RECT 1.52 5.36 1.92 5.68 ;
                RECT 1.92 5.36 2.4 5.68 ;
                RECT 2.4 5.36 2.88 5.68 ;
                RECT 2.88 5.36 3.36 5.68 ;
                RECT 3.36 5.36 3.84 5.68 ;
                RECT 3.84 5.36 4.32 5.68 ;
                RECT 4.32 5.36 4.8 5.68 ;
                RECT 4.8 5.36 5.28 5.68 ;
                RECT 5.28 5.36 6 5.68 ;
                RECT 5.505 5.36 7.455 6.42 ;
                RECT 5.505 6.18 7.455 6.42 ;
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
                RECT 17.985 6.18 19.935 6.42 ;
                RECT 19.44 5.36 20.16 5.68 ;
                RECT 20.16 5.36 20.64 5.68 ;
                RECT 20.64 5.36 21.12 5.68 ;
                RECT 21.12 5.36 21.6 5.68 ;
                RECT 21.6 5.36 22.08 5.68 ;
                RECT 22.08 5.36 22.56 5.68 ;
                RECT 22.56 5.36 23.04 5.68 ;
                RECT 23.04 5.36 23.52 5.68 ;
                RECT 23.52 5.36 24 5.68 ;
                RECT 24 5.36 24.48 5.68 ;
                RECT 24.48 5.36 24.96 5.68 ;
                RECT 24.96 5.36 25.44 5.68 ;
                RECT 25.44 5.36 25.92 5.68 ;
                RECT 25.92 5.36 26.32 5.68 ;
            LAYER Metal2 ;
                RECT 26 5.36 26.32 6.64 ;
        END
    END CLK_N
    PIN Q
        DIRECTION OUTPUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal1 ;
                RECT 8.915 19.01 10.765 19.25 ;
                RECT 8.915 19.01 10.765 20.56 ;
                RECT 9.68 20.4 10.08 21.12 ;
                RECT 9.68 21.12 10.08 21.52 ;
                RECT 10.08 20.4 10.56 21.12 ;
                RECT 10.08 21.12 10.56 21.52 ;
                RECT 10.32 19.28 11.04 19.68 ;
                RECT 10.32 19.68 11.04 20.16 ;
                RECT 10.32 20.16 11.04 20.64 ;
                RECT 10.56 20.64 11.04 21.12 ;
                RECT 10.56 21.12 11.04 21.52 ;
                RECT 11.04 19.28 11.52 19.68 ;
                RECT 11.04 19.68 11.52 20.16 ;
                RECT 11.04 20.16 11.52 20.64 ;
                RECT 11.04 20.64 11.52 21.12 ;
                RECT 11.04 21.12 11.52 21.52 ;
                RECT 11.52 19.28 11.92 19.68 ;
                RECT 11.52 19.68 11.92 20.16 ;
                RECT 11.52 20.16 11.92 20.64 ;
                RECT 11.52 20.64 11.92 21.12 ;
                RECT 11.52 21.12 11.92 21.52 ;
                RECT 14.48 16.4 14.88 16.72 ;
                RECT 14.88 16.4 15.6 16.72 ;
                RECT 15.105 15.92 17.055 16.98 ;
                RECT 15.105 16.74 17.055 16.98 ;
                RECT 16.4 24.08 16.8 24.48 ;
                RECT 16.4 24.48 16.8 24.96 ;
                RECT 16.4 24.96 16.8 25.44 ;
                RECT 16.4 25.44 16.8 25.92 ;
                RECT 16.4 25.92 16.8 26.32 ;
                RECT 16.8 24.08 17.28 24.48 ;
                RECT 16.8 24.48 17.28 24.96 ;
                RECT 16.8 24.96 17.28 25.44 ;
                RECT 16.8 25.44 17.28 25.92 ;
                RECT 16.8 25.92 17.28 26.32 ;
                RECT 17.28 24.08 17.76 24.48 ;
                RECT 17.28 24.48 17.76 24.96 ;
                RECT 17.28 24.96 17.76 25.44 ;
                RECT 17.28 25.44 17.76 25.92 ;
                RECT 17.28 25.92 17.76 26.32 ;
                RECT 17.76 24.08 18.24 24.48 ;
                RECT 17.76 24.48 18.24 24.96 ;
                RECT 17.76 24.96 18.24 25.44 ;
                RECT 17.76 25.44 18.24 25.92 ;
                RECT 17.76 25.92 18.48 26.32 ;
                RECT 18.08 26 19.84 27.28 ;
                RECT 18.08 26.96 19.84 27.26 ;
                RECT 18.24 24.08 18.64 24.48 ;
                RECT 18.24 24.48 18.64 24.96 ;
                RECT 18.24 24.96 18.64 25.44 ;
                RECT 18.24 25.44 18.64 26.16 ;
                RECT 19.76 19.28 20.16 19.68 ;
                RECT 19.76 19.68 20.16 20.16 ;
                RECT 19.76 20.16 20.16 20.64 ;
                RECT 19.76 20.64 20.16 21.12 ;
                RECT 19.76 21.12 20.16 21.52 ;
                RECT 20.16 19.28 20.64 19.68 ;
                RECT 20.16 19.68 20.64 20.16 ;
                RECT 20.16 20.16 20.64 20.64 ;
                RECT 20.16 20.64 20.64 21.12 ;
                RECT 20.16 21.12 20.64 21.52 ;
                RECT 20.64 19.28 21.12 19.68 ;
                RECT 20.64 19.68 21.12 20.16 ;
                RECT 20.64 20.16 21.12 20.64 ;
                RECT 20.64 20.64 21.12 21.12 ;
                RECT 20.64 21.12 21.12 21.52 ;
                RECT 21.12 19.28 21.84 19.68 ;
                RECT 21.12 19.68 21.84 20.16 ;
                RECT 21.12 20.16 21.84 20.64 ;
                RECT 21.12 20.64 21.6 21.12 ;
                RECT 21.12 21.12 21.6 21.52 ;
                RECT 21.395 19.01 23.245 19.25 ;
                RECT 21.395 19.01 23.245 20.56 ;
                RECT 21.6 20.4 22 21.12 ;
                RECT 21.6 21.12 22 21.52 ;
                RECT 22.8 20.24 23.52 20.56 ;
                RECT 23.52 20.24 24 20.56 ;
                RECT 24 20.24 24.48 20.56 ;
                RECT 24.48 20.24 24.96 20.56 ;
                RECT 24.96 20.24 25.44 20.56 ;
                RECT 25.44 20.24 25.92 20.56 ;
                RECT 25.92 20.24 26.32 20.56 ;
            LAYER Metal2 ;
                RECT 10.16 19.76 10.56 20.16 ;
                RECT 10.16 20.16 10.56 20.64 ;
                RECT 10.16 20.64 10.56 21.04 ;
                RECT 10.56 19.76 11.04 20.16 ;
                RECT 10.56 20.16 11.04 20.64 ;
                RECT 10.56 20.64 11.04 21.04 ;
                RECT 11.04 19.76 11.52 20.16 ;
                RECT 11.04 20.16 11.52 20.64 ;
                RECT 11.04 20.64 11.52 21.04 ;
                RECT 11.52 19.76 12 20.16 ;
                RECT 11.52 20.16 12 20.64 ;
                RECT 11.52 20.64 12 21.04 ;
                RECT 12 19.76 12.48 20.16 ;
                RECT 12 20.16 12.48 20.64 ;
                RECT 12 20.64 12.48 21.04 ;
                RECT 12.48 19.76 12.96 20.16 ;
                RECT 12.48 20.16 12.96 20.64 ;
                RECT 12.48 20.64 12.96 21.04 ;
                RECT 12.96 19.76 13.44 20.16 ;
                RECT 12.96 20.16 13.44 20.64 ;
                RECT 12.96 20.64 13.44 21.04 ;
                RECT 13.44 19.76 13.92 20.16 ;
                RECT 13.44 20.16 13.92 20.64 ;
                RECT 13.44 20.64 13.92 21.04 ;
                RECT 13.92 19.76 14.4 20.16 ;
                RECT 13.92 20.16 14.4 20.64 ;
                RECT 13.92 20.64 14.4 21.04 ;
                RECT 14.4 19.68 14.88 20.16 ;
                RECT 14.4 20.16 14.88 20.64 ;
                RECT 14.4 20.64 14.88 21.04 ;
                RECT 14.48 16.4 14.8 16.8 ;
                RECT 14.48 16.8 14.8 17.28 ;
                RECT 14.48 17.28 14.8 17.76 ;
                RECT 14.48 17.76 14.8 18.24 ;
                RECT 14.48 18.24 14.8 18.72 ;
                RECT 14.48 18.72 14.8 19.2 ;
                RECT 14.48 19.2 14.8 19.68 ;
                RECT 14.88 19.76 15.36 20.16 ;
                RECT 14.88 20.16 15.36 20.64 ;
                RECT 14.88 20.64 15.36 21.04 ;
                RECT 15.36 19.76 15.84 20.16 ;
                RECT 15.36 20.16 15.84 20.64 ;
                RECT 15.36 20.64 15.84 21.04 ;
                RECT 15.84 19.76 16.32 20.16 ;
                RECT 15.84 20.16 16.32 20.64 ;
                RECT 15.84 20.64 16.32 21.04 ;
                RECT 16.32 19.76 16.8 20.16 ;
                RECT 16.32 20.16 16.8 20.64 ;
                RECT 16.32 20.64 16.8 21.04 ;
                RECT 16.8 19.76 17.28 20.16 ;
                RECT 16.8 20.16 17.28 20.64 ;
                RECT 16.8 20.64 17.28 21.12 ;
                RECT 16.88 21.12 17.28 21.6 ;
                RECT 16.88 21.6 17.28 22.08 ;
                RECT 16.88 22.08 17.28 22.56 ;
                RECT 16.88 22.56 17.28 23.04 ;
                RECT 16.88 23.04 17.28 23.52 ;
                RECT 16.88 23.52 17.28 24 ;
                RECT 16.88 24 17.28 24.48 ;
                RECT 16.88 24.48 17.28 24.96 ;
                RECT 16.88 24.96 17.28 25.44 ;
                RECT 16.88 25.44 17.28 25.84 ;
                RECT 17.28 19.76 17.76 20.16 ;
                RECT 17.28 20.16 17.76 20.64 ;
                RECT 17.28 20.64 17.76 21.12 ;
                RECT 17.28 21.12 17.76 21.6 ;
                RECT 17.28 21.6 17.76 22.08 ;
                RECT 17.28 22.08 17.76 22.56 ;
                RECT 17.28 22.56 17.76 23.04 ;
                RECT 17.28 23.04 17.76 23.52 ;
                RECT 17.28 23.52 17.76 24 ;
                RECT 17.28 24 17.76 24.48 ;
                RECT 17.28 24.48 17.76 24.96 ;
                RECT 17.28 24.96 17.76 25.44 ;
                RECT 17.28 25.44 17.76 25.84 ;
                RECT 17.76 19.76 18.24 20.16 ;
                RECT 17.76 20.16 18.24 20.64 ;
                RECT 17.76 20.64 18.24 21.12 ;
                RECT 17.76 21.12 18.16 21.6 ;
                RECT 17.76 21.6 18.16 22.08 ;
                RECT 17.76 22.08 18.16 22.56 ;
                RECT 17.76 22.56 18.16 23.04 ;
                RECT 17.76 23.04 18.16 23.52 ;
                RECT 17.76 23.52 18.16 24 ;
                RECT 17.76 24 18.16 24.48 ;
                RECT 17.76 24.48 18.16 24.96 ;
                RECT 17.76 24.96 18.16 25.44 ;
                RECT 17.76 25.44 18.16 25.84 ;
                RECT 18.24 19.76 18.72 20.16 ;
                RECT 18.24 20.16 18.72 20.64 ;
                RECT 18.24 20.64 18.72 21.04 ;
                RECT 18.72 19.76 19.2 20.16 ;
                RECT 18.72 20.16 19.2 20.64 ;
                RECT 18.72 20.64 19.2 21.04 ;
                RECT 19.2 19.76 19.68 20.16 ;
                RECT 19.2 20.16 19.68 20.64 ;
                RECT 19.2 20.64 19.68 21.04 ;
                RECT 19.68 19.76 20.16 20.16 ;
                RECT 19.68 20.16 20.16 20.64 ;
                RECT 19.68 20.64 20.16 21.04 ;
                RECT 20.16 19.76 20.64 20.16 ;
                RECT 20.16 20.16 20.64 20.64 ;
                RECT 20.16 20.64 20.64 21.04 ;
                RECT 20.64 19.76 21.12 20.16 ;
                RECT 20.64 20.16 21.12 20.64 ;
                RECT 20.64 20.64 21.12 21.04 ;
                RECT 21.12 19.76 21.52 20.16 ;
                RECT 21.12 20.16 21.52 20.64 ;
                RECT 21.12 20.64 21.52 21.04 ;
                RECT 26 20.24 26.32 20.88 ;
                RECT 26 20.72 26.32 22 ;
        END
    END Q
    PIN Q_N
        DIRECTION OUTPUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal1 ;
                RECT 2.675 19.01 4.525 19.25 ;
                RECT 2.675 19.01 4.525 20.56 ;
                RECT 3.44 20.4 3.84 21.12 ;
                RECT 3.44 21.12 3.84 21.52 ;
                RECT 3.84 20.4 4.32 21.12 ;
                RECT 3.84 21.12 4.32 21.52 ;
                RECT 3.92 24.08 4.32 24.48 ;
                RECT 3.92 24.48 4.32 24.96 ;
                RECT 3.92 24.96 4.32 25.44 ;
                RECT 3.92 25.44 4.32 25.92 ;
                RECT 3.92 25.92 4.32 26.32 ;
                RECT 4.08 19.28 4.8 19.68 ;
                RECT 4.08 19.68 4.8 20.16 ;
                RECT 4.08 20.16 4.8 20.64 ;
                RECT 4.32 20.64 4.8 21.12 ;
                RECT 4.32 21.12 4.8 21.52 ;
                RECT 4.32 24.08 4.8 24.48 ;
                RECT 4.32 24.48 4.8 24.96 ;
                RECT 4.32 24.96 4.8 25.44 ;
                RECT 4.32 25.44 4.8 25.92 ;
                RECT 4.32 25.92 4.8 26.32 ;
                RECT 4.8 19.28 5.28 19.68 ;
                RECT 4.8 19.68 5.28 20.16 ;
                RECT 4.8 20.16 5.28 20.64 ;
                RECT 4.8 20.64 5.28 21.12 ;
                RECT 4.8 21.12 5.28 21.52 ;
                RECT 4.8 24.08 5.28 24.48 ;
                RECT 4.8 24.48 5.28 24.96 ;
                RECT 4.8 24.96 5.28 25.44 ;
                RECT 4.8 25.44 5.28 25.92 ;
                RECT 4.8 25.92 5.28 26.32 ;
                RECT 5.28 19.28 5.68 19.68 ;
                RECT 5.28 19.68 5.68 20.16 ;
                RECT 5.28 20.16 5.68 20.64 ;
                RECT 5.28 20.64 5.68 21.12 ;
                RECT 5.28 21.12 5.68 21.52 ;
                RECT 5.28 24.08 5.76 24.48 ;
                RECT 5.28 24.48 5.76 24.96 ;
                RECT 5.28 24.96 5.76 25.44 ;
                RECT 5.28 25.44 5.76 25.92 ;
                RECT 5.28 25.92 6 26.32 ;
                RECT 5.6 26 7.36 27.28 ;
                RECT 5.6 26.96 7.36 27.26 ;
                RECT 5.76 24.08 6.16 24.48 ;
                RECT 5.76 24.48 6.16 24.96 ;
                RECT 5.76 24.96 6.16 25.44 ;
                RECT 5.76 25.44 6.16 26.16 ;
                RECT 13.52 20.24 13.92 20.64 ;
                RECT 13.52 20.64 13.92 21.12 ;
                RECT 13.52 21.12 13.92 21.6 ;
                RECT 13.52 21.6 13.92 22.08 ;
                RECT 13.52 22.08 13.92 22.56 ;
                RECT 13.52 22.56 13.92 23.04 ;
                RECT 13.52 23.04 13.92 23.44 ;
                RECT 13.92 20.24 14.4 20.64 ;
                RECT 13.92 20.64 14.4 21.12 ;
                RECT 13.92 21.12 14.4 21.6 ;
                RECT 13.92 21.6 14.4 22.08 ;
                RECT 13.92 22.08 14.4 22.56 ;
                RECT 13.92 22.56 14.4 23.04 ;
                RECT 13.92 23.04 14.4 23.44 ;
                RECT 14.4 20.24 14.88 20.64 ;
                RECT 14.4 20.64 14.88 21.12 ;
                RECT 14.4 21.12 14.88 21.6 ;
                RECT 14.4 21.6 14.88 22.08 ;
                RECT 14.4 22.08 14.88 22.56 ;
                RECT 14.4 22.56 14.88 23.04 ;
                RECT 14.4 23.04 14.88 23.44 ;
                RECT 14.88 20.24 15.6 20.64 ;
                RECT 14.88 20.64 15.36 21.12 ;
                RECT 14.88 21.12 15.36 21.6 ;
                RECT 14.88 21.6 15.36 22.08 ;
                RECT 14.88 22.08 15.36 22.56 ;
                RECT 14.88 22.56 15.36 23.04 ;
                RECT 14.88 23.04 15.36 23.44 ;
                RECT 15.155 19.01 17.005 19.25 ;
                RECT 15.155 19.01 17.005 20.56 ;
                RECT 15.36 20.4 15.76 21.12 ;
                RECT 15.36 21.12 15.76 21.6 ;
                RECT 15.36 21.6 15.76 22.08 ;
                RECT 15.36 22.08 15.76 22.56 ;
                RECT 15.36 22.56 15.76 23.04 ;
                RECT 15.36 23.04 15.76 23.44 ;
                RECT 16.56 19.28 17.28 19.6 ;
                RECT 17.28 19.28 17.76 19.6 ;
                RECT 17.76 19.28 18.24 19.6 ;
                RECT 18.24 19.28 18.72 19.6 ;
                RECT 18.72 19.2 19.12 19.6 ;
                RECT 18.8 18.32 19.2 18.72 ;
                RECT 18.8 18.72 19.12 19.2 ;
                RECT 19.2 18.32 19.68 18.64 ;
                RECT 19.68 18.32 20.16 18.64 ;
                RECT 20.16 18.32 20.64 18.64 ;
                RECT 20.64 18.32 21.12 18.64 ;
                RECT 21.12 18.24 21.52 18.64 ;
                RECT 21.2 16.4 21.84 16.8 ;
                RECT 21.2 16.8 21.52 17.28 ;
                RECT 21.2 17.28 21.52 17.76 ;
                RECT 21.2 17.76 21.52 18.24 ;
                RECT 21.345 15.92 23.295 16.98 ;
                RECT 21.345 16.74 23.295 16.98 ;
            LAYER Metal2 ;
                RECT 1.52 20.72 1.84 22 ;
                RECT 1.68 20.72 2.4 21.04 ;
                RECT 2.4 20.72 2.88 21.04 ;
                RECT 2.88 20.72 3.36 21.04 ;
                RECT 3.36 20.72 3.84 21.04 ;
                RECT 3.84 20.64 4.32 21.12 ;
                RECT 3.92 19.76 4.32 20.16 ;
                RECT 3.92 20.16 4.32 20.64 ;
                RECT 3.92 21.12 4.32 21.6 ;
                RECT 3.92 21.6 4.32 22.08 ;
                RECT 3.92 22.08 4.32 22.56 ;
                RECT 3.92 22.56 4.32 22.96 ;
                RECT 4.32 19.76 4.8 20.16 ;
                RECT 4.32 20.16 4.8 20.64 ;
                RECT 4.32 20.64 4.8 21.12 ;
                RECT 4.32 21.12 4.8 21.6 ;
                RECT 4.32 21.6 4.8 22.08 ;
                RECT 4.32 22.08 4.8 22.56 ;
                RECT 4.32 22.56 4.8 23.04 ;
                RECT 4.4 23.04 4.8 23.52 ;
                RECT 4.4 23.52 4.8 24 ;
                RECT 4.4 24 4.8 24.48 ;
                RECT 4.4 24.48 4.8 24.96 ;
                RECT 4.4 24.96 4.8 25.44 ;
                RECT 4.4 25.44 4.8 25.84 ;
                RECT 4.8 19.76 5.2 20.16 ;
                RECT 4.8 20.16 5.2 20.64 ;
                RECT 4.8 20.64 5.2 21.12 ;
                RECT 4.8 21.12 5.2 21.6 ;
                RECT 4.8 21.6 5.28 22.08 ;
                RECT 4.8 22.08 5.28 22.56 ;
                RECT 4.8 22.56 5.28 23.04 ;
                RECT 4.8 23.04 5.28 23.52 ;
                RECT 4.8 23.52 5.28 24 ;
                RECT 4.8 24 5.28 24.48 ;
                RECT 4.8 24.48 5.28 24.96 ;
                RECT 4.8 24.96 5.28 25.44 ;
                RECT 4.8 25.44 5.28 25.84 ;
                RECT 5.28 21.68 5.76 22.08 ;
                RECT 5.28 22.08 5.76 22.56 ;
                RECT 5.28 22.56 5.76 23.04 ;
                RECT 5.28 23.04 5.68 23.52 ;
                RECT 5.28 23.52 5.68 24 ;
                RECT 5.28 24 5.68 24.48 ;
                RECT 5.28 24.48 5.68 24.96 ;
                RECT 5.28 24.96 5.68 25.44 ;
                RECT 5.28 25.44 5.68 25.84 ;
                RECT 5.76 21.68 6.24 22.08 ;
                RECT 5.76 22.08 6.24 22.56 ;
                RECT 5.76 22.56 6.24 22.96 ;
                RECT 6.24 21.68 6.72 22.08 ;
                RECT 6.24 22.08 6.72 22.56 ;
                RECT 6.24 22.56 6.72 22.96 ;
                RECT 6.72 21.68 7.2 22.08 ;
                RECT 6.72 22.08 7.2 22.56 ;
                RECT 6.72 22.56 7.2 22.96 ;
                RECT 7.2 21.68 7.68 22.08 ;
                RECT 7.2 22.08 7.68 22.56 ;
                RECT 7.2 22.56 7.68 22.96 ;
                RECT 7.68 21.68 8.16 22.08 ;
                RECT 7.68 22.08 8.16 22.56 ;
                RECT 7.68 22.56 8.16 22.96 ;
                RECT 8.16 21.68 8.64 22.08 ;
                RECT 8.16 22.08 8.64 22.56 ;
                RECT 8.16 22.56 8.64 22.96 ;
                RECT 8.64 21.68 9.12 22.08 ;
                RECT 8.64 22.08 9.12 22.56 ;
                RECT 8.64 22.56 9.12 22.96 ;
                RECT 9.12 21.68 9.6 22.08 ;
                RECT 9.12 22.08 9.6 22.56 ;
                RECT 9.12 22.56 9.6 22.96 ;
                RECT 9.6 21.68 10.08 22.08 ;
                RECT 9.6 22.08 10.08 22.56 ;
                RECT 9.6 22.56 10.08 22.96 ;
                RECT 10.08 21.68 10.56 22.08 ;
                RECT 10.08 22.08 10.56 22.56 ;
                RECT 10.08 22.56 10.56 22.96 ;
                RECT 10.56 21.68 11.04 22.08 ;
                RECT 10.56 22.08 11.04 22.56 ;
                RECT 10.56 22.56 11.04 22.96 ;
                RECT 11.04 21.68 11.52 22.08 ;
                RECT 11.04 22.08 11.52 22.56 ;
                RECT 11.04 22.56 11.52 22.96 ;
                RECT 11.52 21.68 12 22.08 ;
                RECT 11.52 22.08 12 22.56 ;
                RECT 11.52 22.56 12 22.96 ;
                RECT 12 21.68 12.48 22.08 ;
                RECT 12 22.08 12.48 22.56 ;
                RECT 12 22.56 12.48 22.96 ;
                RECT 12.48 21.68 12.96 22.08 ;
                RECT 12.48 22.08 12.96 22.56 ;
                RECT 12.48 22.56 12.96 22.96 ;
                RECT 12.96 21.68 13.44 22.08 ;
                RECT 12.96 22.08 13.44 22.56 ;
                RECT 12.96 22.56 13.44 22.96 ;
                RECT 13.44 21.68 13.92 22.08 ;
                RECT 13.44 22.08 13.92 22.56 ;
                RECT 13.44 22.56 13.92 22.96 ;
                RECT 13.92 21.68 14.4 22.08 ;
                RECT 13.92 22.08 14.4 22.56 ;
                RECT 13.92 22.56 14.4 22.96 ;
                RECT 14.4 21.68 14.88 22.08 ;
                RECT 14.4 22.08 14.88 22.56 ;
                RECT 14.4 22.56 14.88 22.96 ;
                RECT 14.88 21.68 15.28 22.08 ;
                RECT 14.88 22.08 15.28 22.56 ;
                RECT 14.88 22.56 15.28 22.96 ;
        END
    END Q_N
    PIN VB
        DIRECTION INPUT ;
        USE ANALOG ;
        PORT
            LAYER Metal1 ;
                RECT 11.12 5.36 11.52 5.68 ;
                RECT 11.52 5.36 12.24 5.68 ;
                RECT 11.745 5.36 13.695 6.42 ;
                RECT 11.745 6.18 13.695 6.42 ;
            LAYER Metal2 ;
                RECT 10.64 5.36 11.04 5.68 ;
                RECT 11.04 5.36 11.44 5.68 ;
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
                RECT 5.6 29.34 7.36 29.64 ;
                RECT 18.08 29.34 19.84 29.64 ;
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
                RECT 1.52 14.96 5.68 15.28 ;
                RECT 2.48 0.72 2.8 1.36 ;
                RECT 2.48 4.4 2.88 4.72 ;
                RECT 2.88 4.4 3.36 4.72 ;
                RECT 3.36 4.4 3.84 4.72 ;
                RECT 3.84 4.4 4.56 4.72 ;
                RECT 4.4 4.4 8.56 4.72 ;
                RECT 5.52 14.96 6.24 15.28 ;
                RECT 6.24 14.96 6.72 15.28 ;
                RECT 6.72 14.96 7.2 15.28 ;
                RECT 7.2 14.96 7.92 15.28 ;
                RECT 7.76 14.96 11.92 15.28 ;
                RECT 8.4 4.4 9.12 4.72 ;
                RECT 9.12 4.4 9.6 4.72 ;
                RECT 9.6 4.4 10.08 4.72 ;
                RECT 10.08 4.4 10.8 4.72 ;
                RECT 10.64 4.4 14.8 4.72 ;
                RECT 11.76 14.96 12.48 15.28 ;
                RECT 11.84 0.6 13.6 0.9 ;
                RECT 12.48 14.96 12.96 15.28 ;
                RECT 12.96 14.96 13.44 15.28 ;
                RECT 13.44 14.96 14.16 15.28 ;
                RECT 14 14.96 18.16 15.28 ;
                RECT 16.88 0.72 17.2 1.44 ;
                RECT 16.88 1.44 17.2 1.92 ;
                RECT 16.88 1.92 17.2 2.4 ;
                RECT 16.88 2.4 17.2 2.88 ;
                RECT 16.88 2.88 17.2 3.36 ;
                RECT 16.88 3.36 17.2 3.84 ;
                RECT 16.88 3.84 17.2 4.56 ;
                RECT 16.88 4.4 21.04 4.72 ;
                RECT 18 14.96 18.72 15.28 ;
                RECT 18.72 14.96 19.2 15.28 ;
                RECT 19.2 14.96 19.68 15.28 ;
                RECT 19.68 14.96 20.4 15.28 ;
                RECT 20.24 14.96 24.4 15.28 ;
            LAYER Metal2 ;
                RECT 2.48 1.04 2.8 1.44 ;
                RECT 2.48 1.44 2.8 1.92 ;
                RECT 2.48 1.92 2.8 2.4 ;
                RECT 2.48 2.4 2.8 2.88 ;
                RECT 2.48 2.88 2.8 3.36 ;
                RECT 2.48 3.36 2.8 3.84 ;
                RECT 2.48 3.84 2.8 4.32 ;
                RECT 2.48 4.32 2.8 4.8 ;
                RECT 2.48 4.8 2.8 5.28 ;
                RECT 2.48 5.28 2.8 5.76 ;
                RECT 2.48 5.76 2.8 6.24 ;
                RECT 2.48 6.24 2.8 6.72 ;
                RECT 2.48 6.72 2.8 7.2 ;
                RECT 2.48 7.2 2.8 7.68 ;
                RECT 2.48 7.68 2.8 8.16 ;
                RECT 2.48 8.16 2.8 8.64 ;
                RECT 2.48 8.64 2.8 9.12 ;
                RECT 2.48 9.12 2.8 9.6 ;
                RECT 2.48 9.6 2.8 10.08 ;
                RECT 2.48 10.08 2.8 10.56 ;
                RECT 2.48 10.56 2.8 11.04 ;
                RECT 2.48 11.04 2.8 11.52 ;
                RECT 2.48 11.52 2.8 12 ;
                RECT 2.48 12 2.8 12.48 ;
                RECT 2.48 12.48 2.8 12.96 ;
                RECT 2.48 12.96 2.8 13.44 ;
                RECT 2.48 13.44 2.8 13.92 ;
                RECT 2.48 13.92 2.8 14.4 ;
                RECT 2.48 14.4 2.8 14.88 ;
                RECT 2.48 14.88 2.8 15.28 ;
            LAYER TopMetal1 ;
                RECT 0 -1 27.84 1 ;
        END
    END VEE
    OBS
        LAYER Metal1 ;
            RECT 3.25 17.215 3.95 18.77 ;
            RECT 3.92 9.68 4.32 10.08 ;
            RECT 3.92 10.08 4.32 10.56 ;
            RECT 3.92 10.56 4.32 11.04 ;
            RECT 3.92 11.04 4.32 11.52 ;
            RECT 3.92 11.52 4.32 11.92 ;
            RECT 4.32 9.68 4.8 10.08 ;
            RECT 4.32 10.08 4.8 10.56 ;
            RECT 4.32 10.56 4.8 11.04 ;
            RECT 4.32 11.04 4.8 11.52 ;
            RECT 4.32 11.52 4.8 11.92 ;
            RECT 4.8 9.68 5.28 10.08 ;
            RECT 4.8 10.08 5.28 10.56 ;
            RECT 4.8 10.56 5.28 11.04 ;
            RECT 4.8 11.04 5.28 11.52 ;
            RECT 4.8 11.52 5.28 11.92 ;
            RECT 5.28 9.68 6 10.08 ;
            RECT 5.28 10.08 5.76 10.56 ;
            RECT 5.28 10.56 5.76 11.04 ;
            RECT 5.28 11.04 5.76 11.52 ;
            RECT 5.28 11.52 5.76 11.92 ;
            RECT 5.555 8.45 7.405 8.69 ;
            RECT 5.555 8.45 7.405 10 ;
            RECT 5.76 9.84 6.16 10.56 ;
            RECT 5.76 10.56 6.16 11.04 ;
            RECT 5.76 11.04 6.16 11.52 ;
            RECT 5.76 11.52 6.16 11.92 ;
            RECT 6.13 6.655 6.83 8.21 ;
            RECT 9.49 17.215 10.19 18.77 ;
            RECT 11.795 8.45 13.645 8.69 ;
            RECT 11.795 8.45 13.645 10 ;
            RECT 11.84 2.48 13.6 3.76 ;
            RECT 11.84 2.63 13.6 2.93 ;
            RECT 12.37 6.655 13.07 8.21 ;
            RECT 15.73 17.215 16.43 18.77 ;
            RECT 16.4 9.68 16.8 10.08 ;
            RECT 16.4 10.08 16.8 10.56 ;
            RECT 16.4 10.56 16.8 11.04 ;
            RECT 16.4 11.04 16.8 11.52 ;
            RECT 16.4 11.52 16.8 11.92 ;
            RECT 16.8 9.68 17.28 10.08 ;
            RECT 16.8 10.08 17.28 10.56 ;
            RECT 16.8 10.56 17.28 11.04 ;
            RECT 16.8 11.04 17.28 11.52 ;
            RECT 16.8 11.52 17.28 11.92 ;
            RECT 17.28 9.68 17.76 10.08 ;
            RECT 17.28 10.08 17.76 10.56 ;
            RECT 17.28 10.56 17.76 11.04 ;
            RECT 17.28 11.04 17.76 11.52 ;
            RECT 17.28 11.52 17.76 11.92 ;
            RECT 17.76 9.68 18.48 10.08 ;
            RECT 17.76 10.08 18.24 10.56 ;
            RECT 17.76 10.56 18.24 11.04 ;
            RECT 17.76 11.04 18.24 11.52 ;
            RECT 17.76 11.52 18.24 11.92 ;
            RECT 18.035 8.45 19.885 8.69 ;
            RECT 18.035 8.45 19.885 10 ;
            RECT 18.24 9.84 18.64 10.56 ;
            RECT 18.24 10.56 18.64 11.04 ;
            RECT 18.24 11.04 18.64 11.52 ;
            RECT 18.24 11.52 18.64 11.92 ;
            RECT 18.61 6.655 19.31 8.21 ;
            RECT 21.97 17.215 22.67 18.77 ;
        LAYER Metal2 ;
            RECT 2.675 17.215 4.525 18.77 ;
            RECT 3.92 16.88 4.32 17.52 ;
            RECT 4.08 17.28 4.8 17.76 ;
            RECT 4.08 17.76 4.8 18.16 ;
            RECT 4.32 16.8 4.8 17.28 ;
            RECT 4.4 10.16 4.8 10.56 ;
            RECT 4.4 10.56 4.8 11.04 ;
            RECT 4.4 11.04 4.8 11.52 ;
            RECT 4.4 11.52 4.8 12 ;
            RECT 4.4 12 4.8 12.48 ;
            RECT 4.4 12.48 4.8 12.96 ;
            RECT 4.4 12.96 4.8 13.44 ;
            RECT 4.4 13.44 4.8 13.92 ;
            RECT 4.4 13.92 4.8 14.4 ;
            RECT 4.4 14.4 4.8 14.88 ;
            RECT 4.4 14.88 4.8 15.36 ;
            RECT 4.4 15.36 4.8 15.84 ;
            RECT 4.4 15.84 4.8 16.32 ;
            RECT 4.4 16.32 4.8 16.8 ;
            RECT 4.8 10.16 5.28 10.56 ;
            RECT 4.8 10.56 5.28 11.04 ;
            RECT 4.8 11.04 5.28 11.52 ;
            RECT 4.8 11.52 5.28 12 ;
            RECT 4.8 12 5.28 12.48 ;
            RECT 4.8 12.48 5.28 12.96 ;
            RECT 4.8 12.96 5.28 13.44 ;
            RECT 4.8 13.44 5.28 13.92 ;
            RECT 4.8 13.92 5.28 14.4 ;
            RECT 4.8 14.4 5.28 14.88 ;
            RECT 4.8 14.88 5.28 15.36 ;
            RECT 4.8 15.36 5.28 15.84 ;
            RECT 4.8 15.84 5.28 16.32 ;
            RECT 4.8 16.32 5.28 16.8 ;
            RECT 4.8 16.8 5.28 17.28 ;
            RECT 4.8 17.28 5.28 17.76 ;
            RECT 4.8 17.76 5.28 18.16 ;
            RECT 5.28 10.16 5.68 10.56 ;
            RECT 5.28 10.56 5.68 11.04 ;
            RECT 5.28 11.04 5.68 11.52 ;
            RECT 5.28 11.52 5.68 12 ;
            RECT 5.28 12 5.68 12.48 ;
            RECT 5.28 12.48 5.68 12.96 ;
            RECT 5.28 12.96 5.68 13.44 ;
            RECT 5.28 13.44 5.68 13.92 ;
            RECT 5.28 13.92 5.68 14.4 ;
            RECT 5.28 14.4 5.68 14.88 ;
            RECT 5.28 14.88 5.68 15.36 ;
            RECT 5.28 15.36 5.68 15.84 ;
            RECT 5.28 15.84 5.68 16.32 ;
            RECT 5.28 16.32 5.68 16.8 ;
            RECT 5.28 16.8 5.76 17.28 ;
            RECT 5.28 17.28 5.76 17.76 ;
            RECT 5.28 17.76 5.76 18.16 ;
            RECT 5.555 6.655 7.405 8.21 ;
            RECT 5.76 16.88 6.24 17.28 ;
            RECT 5.76 17.28 6.24 17.76 ;
            RECT 5.76 17.76 6.24 18.16 ;
            RECT 6.24 16.88 6.72 17.28 ;
            RECT 6.24 17.28 6.72 17.76 ;
            RECT 6.24 17.76 6.72 18.16 ;
            RECT 6.32 7.92 6.72 8.64 ;
            RECT 6.32 8.64 6.72 9.12 ;
            RECT 6.32 9.12 6.72 9.6 ;
            RECT 6.32 9.6 6.72 10 ;
            RECT 6.72 7.92 7.2 8.64 ;
            RECT 6.72 8.64 7.2 9.12 ;
            RECT 6.72 9.12 7.2 9.6 ;
            RECT 6.72 9.6 7.2 10 ;
            RECT 6.72 16.88 7.2 17.28 ;
            RECT 6.72 17.28 7.2 17.76 ;
            RECT 6.72 17.76 7.2 18.16 ;
            RECT 6.96 7.76 7.6 8.16 ;
            RECT 7.2 8.16 7.6 8.64 ;
            RECT 7.2 8.64 7.68 9.12 ;
            RECT 7.2 9.12 7.68 9.6 ;
            RECT 7.2 9.6 7.68 10 ;
            RECT 7.2 16.88 7.68 17.28 ;
            RECT 7.2 17.28 7.68 17.76 ;
            RECT 7.2 17.76 7.68 18.16 ;
            RECT 7.68 8.72 8.16 9.12 ;
            RECT 7.68 9.12 8.16 9.6 ;
            RECT 7.68 9.6 8.16 10 ;
            RECT 7.68 16.88 8.16 17.28 ;
            RECT 7.68 17.28 8.16 17.76 ;
            RECT 7.68 17.76 8.16 18.16 ;
            RECT 8.16 8.72 8.64 9.12 ;
            RECT 8.16 9.12 8.64 9.6 ;
            RECT 8.16 9.6 8.64 10 ;
            RECT 8.16 16.88 8.64 17.28 ;
            RECT 8.16 17.28 8.64 17.76 ;
            RECT 8.16 17.76 8.64 18.16 ;
            RECT 8.64 8.72 9.12 9.12 ;
            RECT 8.64 9.12 9.12 9.6 ;
            RECT 8.64 9.6 9.12 10 ;
            RECT 8.64 16.88 9.12 17.28 ;
            RECT 8.64 17.28 9.36 17.76 ;
            RECT 8.64 17.76 9.36 18.16 ;
            RECT 8.915 17.215 10.765 18.77 ;
            RECT 9.12 8.72 9.6 9.12 ;
            RECT 9.12 9.12 9.6 9.6 ;
            RECT 9.12 9.6 9.6 10 ;
            RECT 9.12 16.88 9.52 17.52 ;
            RECT 9.6 8.72 10.08 9.12 ;
            RECT 9.6 9.12 10.08 9.6 ;
            RECT 9.6 9.6 10.08 10 ;
            RECT 10.08 8.72 10.56 9.12 ;
            RECT 10.08 9.12 10.56 9.6 ;
            RECT 10.08 9.6 10.56 10 ;
            RECT 10.56 8.72 11.04 9.12 ;
            RECT 10.56 9.12 11.04 9.6 ;
            RECT 10.56 9.6 11.04 10 ;
            RECT 11.04 8.72 11.52 9.12 ;
            RECT 11.04 9.12 11.52 9.6 ;
            RECT 11.04 9.6 11.52 10 ;
            RECT 11.52 8.72 12 9.12 ;
            RECT 11.52 9.12 12 9.6 ;
            RECT 11.52 9.6 12 10 ;
            RECT 11.795 6.655 13.645 8.21 ;
            RECT 12 8.72 12.48 9.12 ;
            RECT 12 9.12 12.48 9.6 ;
            RECT 12 9.6 12.48 10 ;
            RECT 12.08 2.48 12.48 2.88 ;
            RECT 12.08 2.88 12.48 3.36 ;
            RECT 12.08 3.36 12.48 3.84 ;
            RECT 12.08 3.84 12.48 4.32 ;
            RECT 12.08 4.32 12.48 4.8 ;
            RECT 12.08 4.8 12.48 5.28 ;
            RECT 12.08 5.28 12.48 5.76 ;
            RECT 12.08 5.76 12.48 6.24 ;
            RECT 12.08 6.24 12.48 6.96 ;
            RECT 12.48 2.48 12.96 2.88 ;
            RECT 12.48 2.88 12.96 3.36 ;
            RECT 12.48 3.36 12.96 3.84 ;
            RECT 12.48 3.84 12.96 4.32 ;
            RECT 12.48 4.32 12.96 4.8 ;
            RECT 12.48 4.8 12.96 5.28 ;
            RECT 12.48 5.28 12.96 5.76 ;
            RECT 12.48 5.76 12.96 6.24 ;
            RECT 12.48 6.24 12.96 6.96 ;
            RECT 12.48 8.72 12.96 9.12 ;
            RECT 12.48 9.12 12.96 9.6 ;
            RECT 12.48 9.6 12.96 10 ;
            RECT 12.96 2.48 13.36 2.88 ;
            RECT 12.96 2.88 13.36 3.36 ;
            RECT 12.96 3.36 13.36 3.84 ;
            RECT 12.96 3.84 13.36 4.32 ;
            RECT 12.96 4.32 13.36 4.8 ;
            RECT 12.96 4.8 13.36 5.28 ;
            RECT 12.96 5.28 13.36 5.76 ;
            RECT 12.96 5.76 13.36 6.24 ;
            RECT 12.96 6.24 13.36 6.96 ;
            RECT 12.96 8.72 13.44 9.12 ;
            RECT 12.96 9.12 13.44 9.6 ;
            RECT 12.96 9.6 13.44 10 ;
            RECT 13.44 8.72 13.92 9.12 ;
            RECT 13.44 9.12 13.92 9.6 ;
            RECT 13.44 9.6 13.92 10 ;
            RECT 13.92 8.64 14.4 9.12 ;
            RECT 13.92 9.12 14.4 9.6 ;
            RECT 13.92 9.6 14.4 10 ;
            RECT 14 7.76 14.4 8.16 ;
            RECT 14 8.16 14.4 8.64 ;
            RECT 14.4 7.76 14.88 8.16 ;
            RECT 14.4 8.16 14.88 8.64 ;
            RECT 14.4 8.64 14.88 9.12 ;
            RECT 14.4 9.12 14.88 9.6 ;
            RECT 14.4 9.6 14.88 10 ;
            RECT 14.88 7.76 15.36 8.16 ;
            RECT 14.88 8.16 15.36 8.64 ;
            RECT 14.88 8.64 15.36 9.12 ;
            RECT 14.88 9.12 15.28 9.6 ;
            RECT 14.88 9.6 15.28 10 ;
            RECT 15.155 17.215 17.005 18.77 ;
            RECT 15.36 7.76 15.84 8.16 ;
            RECT 15.36 8.16 15.84 8.64 ;
            RECT 15.36 8.64 15.84 9.04 ;
            RECT 15.84 7.76 16.32 8.16 ;
            RECT 15.84 8.16 16.32 8.64 ;
            RECT 15.84 8.64 16.32 9.04 ;
            RECT 16.32 7.76 16.8 8.16 ;
            RECT 16.32 8.16 16.8 8.64 ;
            RECT 16.32 8.64 16.8 9.04 ;
            RECT 16.4 16.88 16.8 17.52 ;
            RECT 16.56 17.28 17.28 17.76 ;
            RECT 16.56 17.76 17.28 18.16 ;
            RECT 16.8 7.76 17.28 8.16 ;
            RECT 16.8 8.16 17.28 8.64 ;
            RECT 16.8 8.64 17.28 9.04 ;
            RECT 16.8 16.8 17.28 17.28 ;
            RECT 16.88 10.16 17.28 10.56 ;
            RECT 16.88 10.56 17.28 11.04 ;
            RECT 16.88 11.04 17.28 11.52 ;
            RECT 16.88 11.52 17.28 12 ;
            RECT 16.88 12 17.28 12.48 ;
            RECT 16.88 12.48 17.28 12.96 ;
            RECT 16.88 12.96 17.28 13.44 ;
            RECT 16.88 13.44 17.28 13.92 ;
            RECT 16.88 13.92 17.28 14.4 ;
            RECT 16.88 14.4 17.28 14.88 ;
            RECT 16.88 14.88 17.28 15.36 ;
            RECT 16.88 15.36 17.28 15.84 ;
            RECT 16.88 15.84 17.28 16.32 ;
            RECT 16.88 16.32 17.28 16.8 ;
            RECT 17.28 7.76 17.76 8.16 ;
            RECT 17.28 8.16 17.76 8.64 ;
            RECT 17.28 8.64 17.76 9.04 ;
            RECT 17.28 10.16 17.76 10.56 ;
            RECT 17.28 10.56 17.76 11.04 ;
            RECT 17.28 11.04 17.76 11.52 ;
            RECT 17.28 11.52 17.76 12 ;
            RECT 17.28 12 17.76 12.48 ;
            RECT 17.28 12.48 17.76 12.96 ;
            RECT 17.28 12.96 17.76 13.44 ;
            RECT 17.28 13.44 17.76 13.92 ;
            RECT 17.28 13.92 17.76 14.4 ;
            RECT 17.28 14.4 17.76 14.88 ;
            RECT 17.28 14.88 17.76 15.36 ;
            RECT 17.28 15.36 17.76 15.84 ;
            RECT 17.28 15.84 17.76 16.32 ;
            RECT 17.28 16.32 17.76 16.8 ;
            RECT 17.28 16.8 17.76 17.28 ;
            RECT 17.28 17.28 17.76 17.76 ;
            RECT 17.28 17.76 17.76 18.16 ;
            RECT 17.76 7.76 18.48 8.16 ;
            RECT 17.76 8.16 18.24 8.64 ;
            RECT 17.76 8.64 18.24 9.04 ;
            RECT 17.76 10.16 18.16 10.56 ;
            RECT 17.76 10.56 18.16 11.04 ;
            RECT 17.76 11.04 18.16 11.52 ;
            RECT 17.76 11.52 18.16 12 ;
            RECT 17.76 12 18.16 12.48 ;
            RECT 17.76 12.48 18.16 12.96 ;
            RECT 17.76 12.96 18.16 13.44 ;
            RECT 17.76 13.44 18.16 13.92 ;
            RECT 17.76 13.92 18.16 14.4 ;
            RECT 17.76 14.4 18.16 14.88 ;
            RECT 17.76 14.88 18.16 15.36 ;
            RECT 17.76 15.36 18.16 15.84 ;
            RECT 17.76 15.84 18.16 16.32 ;
            RECT 17.76 16.32 18.16 16.8 ;
            RECT 17.76 16.8 18.24 17.28 ;
            RECT 17.76 17.28 18.24 17.76 ;
            RECT 17.76 17.76 18.24 18.16 ;
            RECT 18.035 6.655 19.885 8.21 ;
            RECT 18.24 7.92 18.64 8.64 ;
            RECT 18.24 8.64 18.64 9.04 ;
            RECT 18.24 16.88 18.72 17.28 ;
            RECT 18.24 17.28 18.72 17.76 ;
            RECT 18.24 17.76 18.72 18.16 ;
            RECT 18.72 16.88 19.2 17.28 ;
            RECT 18.72 17.28 19.2 17.76 ;
            RECT 18.72 17.76 19.2 18.16 ;
            RECT 19.2 16.88 19.68 17.28 ;
            RECT 19.2 17.28 19.68 17.76 ;
            RECT 19.2 17.76 19.68 18.16 ;
            RECT 19.68 16.88 20.16 17.28 ;
            RECT 19.68 17.28 20.16 17.76 ;
            RECT 19.68 17.76 20.16 18.16 ;
            RECT 20.16 16.88 20.64 17.28 ;
            RECT 20.16 17.28 20.64 17.76 ;
            RECT 20.16 17.76 20.64 18.16 ;
            RECT 20.64 16.88 21.12 17.28 ;
            RECT 20.64 17.28 21.12 17.76 ;
            RECT 20.64 17.76 21.12 18.16 ;
            RECT 21.12 16.88 21.6 17.28 ;
            RECT 21.12 17.28 21.84 17.76 ;
            RECT 21.12 17.76 21.84 18.16 ;
            RECT 21.395 17.215 23.245 18.77 ;
            RECT 21.6 16.88 22 17.52 ;
    END
END cml_latch_1
END LIBRARY


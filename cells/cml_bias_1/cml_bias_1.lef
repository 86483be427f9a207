VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO cml_bias_1
    CLASS CORE  ;
    ORIGIN 0 0 ;
    SIZE 60.96 BY 30.24 ;
    SYMMETRY X Y ;
    SITE cml_site ;
    PIN VB
        DIRECTION INPUT ;
        USE ANALOG ;
        PORT
            LAYER Metal1 ;
                RECT 3.25 6.655 3.95 8.21 ;
                RECT 12.85 6.655 13.55 8.21 ;
                RECT 14.48 5.36 24.705 5.68 ;
                RECT 14.96 10.64 20.56 13.36 ;
                RECT 18.465 5.68 20.415 6.42 ;
                RECT 24.705 5.36 26.655 6.42 ;
                RECT 34.68 2.96 35.12 4.24 ;
                RECT 35.12 2.96 36.84 6.64 ;
                RECT 36.84 3.92 37.84 6.64 ;
            LAYER Metal2 ;
                RECT 2.675 6.655 4.525 8.21 ;
                RECT 3.92 6.32 11.04 6.655 ;
                RECT 4.525 6.655 12.275 7.12 ;
                RECT 11.04 6.24 11.12 6.655 ;
                RECT 11.12 5.36 12 6.655 ;
                RECT 12 5.28 12.08 6.655 ;
                RECT 12.08 4.88 13.36 6.655 ;
                RECT 12.275 6.655 13.04 8.21 ;
                RECT 13.04 6.655 13.44 9.52 ;
                RECT 13.36 5.28 13.44 5.76 ;
                RECT 13.44 5.36 14.8 5.68 ;
                RECT 13.44 6.655 13.52 9.6 ;
                RECT 13.52 6.655 14.125 12.4 ;
                RECT 14.125 7.76 14.32 12.4 ;
                RECT 14.32 8.16 14.4 12.4 ;
                RECT 14.4 8.24 14.8 12.4 ;
                RECT 14.8 11.04 14.88 12.4 ;
                RECT 14.88 11.12 16.72 12.4 ;
                RECT 18.32 10.16 19.6 12.4 ;
                RECT 19.6 10.16 19.68 11.52 ;
                RECT 19.68 10.16 35.04 11.44 ;
                RECT 35.04 10.08 35.12 11.44 ;
                RECT 35.12 4.4 36.4 11.44 ;
                RECT 36.4 4.4 36.48 5.76 ;
                RECT 36.48 4.4 36.88 5.68 ;
            LAYER Metal3 ;
                RECT 0 5.27 60.96 5.77 ;
        END
    END VB
    PIN VCC
        DIRECTION INOUT ;
        USE POWER ;
        SHAPE ABUTMENT ;
        PORT
            LAYER Metal1 ;
                RECT 0 29.34 60.96 31.14 ;
            LAYER TopMetal1 ;
                RECT 0 29.24 60.96 31.24 ;
        END
    END VCC
    PIN VEE
        DIRECTION INOUT ;
        USE GROUND ;
        SHAPE ABUTMENT ;
        PORT
            LAYER Metal1 ;
                RECT 0 -0.9 60.96 0.9 ;
                RECT 1.52 4.4 5.68 4.72 ;
                RECT 2.96 0.9 3.28 1.36 ;
                RECT 7.62 0.9 9.18 1.61 ;
                RECT 11.12 4.4 27.76 4.72 ;
                RECT 17.36 0.9 17.68 4.4 ;
                RECT 17.36 14.96 27.76 15.28 ;
                RECT 30.44 0.9 33.4 1.61 ;
                RECT 33.4 0.9 33.52 1.36 ;
                RECT 38.06 0.9 39.22 1.61 ;
            LAYER Metal2 ;
                RECT 2.96 1.04 3.28 4.72 ;
                RECT 3.28 3.92 3.76 4.72 ;
                RECT 17.36 4.4 17.68 15.28 ;
                RECT 33.2 1.04 33.52 4.72 ;
                RECT 33.52 3.92 34 4.72 ;
            LAYER TopMetal1 ;
                RECT 0 -1 60.96 1 ;
        END
    END VEE
    OBS
        LAYER Metal1 ;
            RECT 0.56 1.52 2.66 1.84 ;
            RECT 0.56 5.36 2.4 5.68 ;
            RECT 0.7 2.48 2.66 2.89 ;
            RECT 2.4 5.36 2.48 5.76 ;
            RECT 2.48 5.36 2.675 9.04 ;
            RECT 2.48 9.68 2.675 10.96 ;
            RECT 2.675 5.36 2.8 10.96 ;
            RECT 2.8 5.36 4.575 6.42 ;
            RECT 2.8 8.45 3.76 10.96 ;
            RECT 2.92 16.4 3.92 17.405 ;
            RECT 3.76 8.45 4.525 10 ;
            RECT 3.92 16.4 14.32 17.68 ;
            RECT 7.62 20.2 8.72 21.52 ;
            RECT 8.72 19.28 9.18 21.52 ;
            RECT 9.18 19.28 11.52 21.04 ;
            RECT 9.68 3.44 10 8.08 ;
            RECT 9.68 22.16 42.72 22.48 ;
            RECT 10 3.44 10.08 3.84 ;
            RECT 10.08 3.44 16.72 3.76 ;
            RECT 10.64 7.76 12 8.08 ;
            RECT 10.64 18.32 12.96 18.64 ;
            RECT 11.12 9.68 12.275 12.4 ;
            RECT 11.52 19.28 12.4 21.52 ;
            RECT 12 7.68 12.08 8.08 ;
            RECT 12.08 5.84 12.225 8.08 ;
            RECT 12.225 5.36 12.4 8.08 ;
            RECT 12.275 8.45 13.84 12.4 ;
            RECT 12.4 5.36 14.175 6.42 ;
            RECT 12.4 19.76 14.88 21.52 ;
            RECT 12.96 18.32 13.36 18.72 ;
            RECT 13.04 18.72 13.44 19.12 ;
            RECT 13.44 18.8 15.36 19.12 ;
            RECT 13.84 8.45 14.125 10 ;
            RECT 15.36 18.8 15.44 19.2 ;
            RECT 15.44 18.8 15.76 21.52 ;
            RECT 15.76 21.12 15.84 21.52 ;
            RECT 15.84 21.2 20.64 21.52 ;
            RECT 17.84 19.28 18.515 20.56 ;
            RECT 18.32 3.44 28.72 3.76 ;
            RECT 18.465 15.92 20.415 16.98 ;
            RECT 18.515 8.45 20.365 10 ;
            RECT 18.515 19.01 20.365 20.56 ;
            RECT 19.09 6.655 19.79 8.21 ;
            RECT 19.09 17.215 19.79 18.77 ;
            RECT 20.365 9.2 23.52 10 ;
            RECT 20.415 15.92 21.52 16.24 ;
            RECT 20.64 21.12 20.72 21.52 ;
            RECT 20.72 20.24 21.04 21.52 ;
            RECT 21.04 20.24 21.12 20.64 ;
            RECT 21.12 10 21.6 10.08 ;
            RECT 21.12 20.24 24.755 20.56 ;
            RECT 21.2 10.08 21.52 12.4 ;
            RECT 23.52 9.2 23.6 10.08 ;
            RECT 23.6 9.2 24.4 11.44 ;
            RECT 24.4 10.56 24.48 11.44 ;
            RECT 24.48 10.64 28.32 11.44 ;
            RECT 24.705 15.92 26.48 16.98 ;
            RECT 24.755 8.45 26.605 10 ;
            RECT 24.755 19.01 26.605 20.56 ;
            RECT 25.33 6.655 26.03 8.21 ;
            RECT 25.33 17.215 26.03 18.77 ;
            RECT 26.48 7.76 29.76 8.08 ;
            RECT 26.48 15.92 26.655 18.64 ;
            RECT 26.605 8.72 28.72 9.04 ;
            RECT 26.605 19.28 26.8 20.08 ;
            RECT 26.655 16.4 26.8 18.64 ;
            RECT 26.8 18.24 26.88 18.64 ;
            RECT 26.88 18.32 27.36 18.64 ;
            RECT 26.96 5.36 30.44 6.16 ;
            RECT 27.1 1.52 29.28 1.84 ;
            RECT 27.1 2.48 29.06 2.89 ;
            RECT 27.36 18.32 27.44 18.72 ;
            RECT 27.36 22.08 27.84 22.16 ;
            RECT 27.44 18.32 27.76 22.08 ;
            RECT 28.32 10.64 28.4 11.52 ;
            RECT 28.4 10.64 29.2 13.36 ;
            RECT 29.2 12.48 29.28 13.36 ;
            RECT 29.28 1.52 29.68 1.92 ;
            RECT 29.28 12.56 40.24 13.36 ;
            RECT 29.36 1.92 29.76 2.32 ;
            RECT 29.76 2 37.44 2.32 ;
            RECT 29.76 7.76 29.84 8.16 ;
            RECT 29.77 9.68 30.23 10 ;
            RECT 29.77 11.385 30.23 11.92 ;
            RECT 29.84 7.76 30.16 9.68 ;
            RECT 29.84 10.64 30.16 11.385 ;
            RECT 30.16 10.64 30.24 11.04 ;
            RECT 30.24 10.64 30.72 10.96 ;
            RECT 30.44 4.17 31.12 6.16 ;
            RECT 30.72 10.56 31.12 10.96 ;
            RECT 30.8 10.16 31.2 10.56 ;
            RECT 31.12 4.17 31.76 5.68 ;
            RECT 31.2 10.16 34.68 10.48 ;
            RECT 31.76 4.17 32.64 7.6 ;
            RECT 32.64 4.17 33.4 7.68 ;
            RECT 32.64 10.08 32.72 10.16 ;
            RECT 32.72 7.68 34.56 10.16 ;
            RECT 33.4 4.88 34.48 7.68 ;
            RECT 34.56 7.76 35.44 10.16 ;
            RECT 34.68 10.16 36.84 11.44 ;
            RECT 37.44 2 37.52 2.4 ;
            RECT 37.52 2 37.84 3.28 ;
            RECT 37.52 8.24 38.06 9.52 ;
            RECT 37.84 2.88 37.92 3.28 ;
            RECT 37.92 2.96 43.19 3.28 ;
            RECT 38.06 8.125 38.8 9.52 ;
            RECT 38.8 8.125 39.22 9.04 ;
            RECT 39.44 17.84 40.24 20.08 ;
            RECT 40.24 19.2 40.32 20.08 ;
            RECT 40.32 19.28 40.4 20.16 ;
            RECT 40.4 19.28 40.71 21.04 ;
            RECT 40.71 14 40.88 14.8 ;
            RECT 40.71 19.28 41.2 21.52 ;
            RECT 40.88 14 41.68 18.64 ;
            RECT 41.2 20.72 41.37 21.52 ;
            RECT 41.68 14 41.76 14.4 ;
            RECT 41.68 17.76 41.76 18.64 ;
            RECT 41.76 14 43.12 14.32 ;
            RECT 41.76 17.84 45.84 18.64 ;
            RECT 42.72 22.08 42.8 22.48 ;
            RECT 42.73 20.975 43.19 21.52 ;
            RECT 42.8 21.52 43.12 22.48 ;
        LAYER Metal2 ;
            RECT 0.56 1.52 0.88 5.68 ;
            RECT 1.52 2.48 1.84 4.72 ;
            RECT 1.84 3.92 2.32 4.72 ;
            RECT 2.96 10.16 3.76 17.2 ;
            RECT 9.68 7.76 10 22.48 ;
            RECT 10.64 7.76 10.96 18.64 ;
            RECT 11.6 10.16 12.88 21.04 ;
            RECT 13.52 16.88 14.32 20.56 ;
            RECT 14.32 19.68 14.4 20.56 ;
            RECT 14.4 19.76 19.12 20.56 ;
            RECT 16.4 3.44 18.64 3.76 ;
            RECT 18.515 6.655 19.76 8.21 ;
            RECT 18.515 17.215 19.76 18.77 ;
            RECT 19.76 6.32 20.365 8.21 ;
            RECT 19.76 16.88 20.365 18.77 ;
            RECT 20.365 6.32 23.52 7.12 ;
            RECT 20.365 16.88 37.92 17.68 ;
            RECT 21.2 12.08 21.52 16.24 ;
            RECT 23.52 6.24 24.4 7.12 ;
            RECT 23.6 5.36 24.48 6.24 ;
            RECT 24.48 5.36 27.76 6.16 ;
            RECT 24.755 6.655 26.605 8.21 ;
            RECT 24.755 17.68 26.605 18.77 ;
            RECT 26 19.28 26.8 20.08 ;
            RECT 26.605 7.76 26.8 8.08 ;
            RECT 26.8 19.28 26.88 19.68 ;
            RECT 26.88 19.28 40.8 19.6 ;
            RECT 28.4 2.48 29.28 2.8 ;
            RECT 28.4 3.44 28.72 9.04 ;
            RECT 29.28 2.48 29.36 2.88 ;
            RECT 29.36 2.48 29.68 4.24 ;
            RECT 29.68 3.84 29.76 4.24 ;
            RECT 29.76 3.92 31.76 4.24 ;
            RECT 31.76 3.92 32.56 4.72 ;
            RECT 32.24 5.36 33.52 9.52 ;
            RECT 33.52 8.16 33.6 9.52 ;
            RECT 33.6 8.24 34.48 9.52 ;
            RECT 37.92 16.8 38 17.68 ;
            RECT 38 8.72 38.8 17.68 ;
            RECT 39.44 12.56 40.24 18.64 ;
            RECT 40.8 19.2 41.2 19.6 ;
            RECT 40.88 18.32 41.28 19.2 ;
            RECT 41.28 18.32 41.68 19.12 ;
            RECT 42.8 2.96 43.12 14.32 ;
        LAYER Metal3 ;
            RECT 1.52 3.92 2.32 4.72 ;
            RECT 2.96 3.92 3.76 4.72 ;
            RECT 31.76 3.92 32.56 4.72 ;
            RECT 33.2 3.92 34 4.72 ;
        LAYER Metal4 ;
            RECT 1.52 3.92 2.32 4.72 ;
            RECT 2.96 3.92 3.76 4.72 ;
            RECT 31.76 3.92 32.56 4.72 ;
            RECT 33.2 3.92 34 4.72 ;
        LAYER Metal5 ;
            RECT 1.52 3.92 2.32 4.72 ;
            RECT 2.62 2.02 30.32 28.22 ;
            RECT 31.76 3.92 32.56 4.72 ;
            RECT 32.86 2.02 60.56 28.22 ;
        LAYER TopMetal1 ;
            RECT 1.29 3.5 3.24 5.14 ;
            RECT 3.24 3.15 29.7 27.09 ;
            RECT 31.53 3.5 33.48 5.14 ;
            RECT 33.48 3.15 59.94 27.09 ;
    END
END cml_bias_1
END LIBRARY


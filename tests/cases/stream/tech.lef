VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

UNITS
    DATABASE MICRONS 1000 ;
END UNITS

MANUFACTURINGGRID 0.005 ;

LAYER Metal1
    TYPE ROUTING ;
    DIRECTION HORIZONTAL ;
    PITCH 0.48 ;
    WIDTH 0.16 ;
END Metal1

LAYER Via1
    TYPE CUT ;
END Via1

LAYER Metal2
    TYPE ROUTING ;
    DIRECTION VERTICAL ;
    PITCH 0.48 ;
    WIDTH 0.2 ;
END Metal2

VIA Via1_square DEFAULT
    LAYER Metal1 ;
        RECT -0.15 -0.15 0.15 0.15 ;
    LAYER Via1 ;
        RECT -0.095 -0.095 0.095 0.095 ;
    LAYER Metal2 ;
        RECT -0.15 -0.15 0.15 0.15 ;
END Via1_square

SITE tiny_site
    CLASS CORE ;
    SYMMETRY Y ;
    SIZE 0.48 BY 6.24 ;
END tiny_site

END LIBRARY

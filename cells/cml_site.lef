VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
SITE cml_site
    CLASS CORE ;
    SYMMETRY Y ;
    SIZE 0.48 BY 30.24 ;
END cml_site
END LIBRARY


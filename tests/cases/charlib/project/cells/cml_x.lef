MACRO cml_x
    CLASS CORE ;
    SIZE 14.4 BY 30.24 ;
    PIN A
        USE SIGNAL ;
    END A
    PIN A_N
        USE SIGNAL ;
    END A_N
    PIN Y
        USE SIGNAL ;
    END Y
    PIN Y_N
        USE SIGNAL ;
    END Y_N
    PIN VB
        USE ANALOG ;
    END VB
    PIN VCC
        USE POWER ;
    END VCC
    PIN VEE
        USE GROUND ;
    END VEE
END cml_x

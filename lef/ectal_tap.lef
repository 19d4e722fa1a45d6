VERSION 5.8 ; 
BUSBITCHARS "[]" ; 
DIVIDERCHAR "/" ; 
UNITS 
    DATABASE MICRONS 1000 ; 
END UNITS 
MACRO ectal_tap ; 
    CLASS CORE  ;
    FOREIGN ectal_tap 0 0 ;
    ORIGIN 0 0 ;
    SIZE 0.96 BY 5.04 ;
    SYMMETRY X Y ;
    SITE ectal_site ;
    PIN VDD 
        DIRECTION INOUT ; 
        USE POWER ; 
        SHAPE ABUTMENT ; 
        PORT 
            LAYER Metal1 ;
                RECT 0 4.82 0.96 5.26 ; 
                RECT 0.4 2.85 0.56 5.04 ; 
        END 
    END VDD 
    PIN VSS 
        DIRECTION INOUT ; 
        USE GROUND ; 
        SHAPE ABUTMENT ; 
        PORT 
            LAYER Metal1 ;
                RECT 0 -0.22 0.96 0.22 ; 
                RECT 0.4 0 0.56 1.86 ; 
        END 
    END VSS 
END ectal_tap 
END LIBRARY 


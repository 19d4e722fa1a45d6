VERSION 5.8 ; 
BUSBITCHARS "[]" ; 
DIVIDERCHAR "/" ; 
UNITS 
    DATABASE MICRONS 1000 ; 
END UNITS 
MACRO ectal_inv_1 ; 
    CLASS CORE  ;
    FOREIGN ectal_inv_1 0 0 ;
    ORIGIN 0 0 ;
    SIZE 1.44 BY 5.04 ;
    SYMMETRY X Y ;
    SITE ectal_site ;
    PIN A 
        DIRECTION INPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER Metal1 ;
                RECT 0.095 1.995 0.385 2.205 ; 
                RECT 0.095 2.415 0.385 2.625 ; 
                RECT 0.125 2.415 0.385 2.625 ; 
                RECT 0.135 1.995 0.36 2.205 ; 
                RECT 0.135 2.415 0.36 2.625 ; 
                RECT 0.175 1.995 0.335 2.625 ; 
        END 
    END A 
    PIN Y 
        DIRECTION OUTPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER Metal1 ;
                RECT 0.575 0.735 0.865 0.945 ; 
                RECT 0.575 1.155 0.865 1.365 ; 
                RECT 0.615 0.735 0.87 0.945 ; 
                RECT 0.615 1.155 0.87 1.365 ; 
                RECT 0.685 0.55 0.845 1.15 ; 
                RECT 0.685 0.735 0.845 1.365 ; 
                RECT 0.685 1.155 0.845 1.785 ; 
                RECT 0.685 1.575 0.845 2.205 ; 
                RECT 0.685 1.995 0.845 2.625 ; 
                RECT 0.685 2.415 0.845 3.045 ; 
                RECT 0.685 2.835 0.845 3.465 ; 
                RECT 0.685 3.255 0.845 3.885 ; 
                RECT 0.685 3.53 0.845 4.47 ; 
        END 
    END Y 
    PIN VDD 
        DIRECTION INOUT ; 
        USE POWER ; 
        SHAPE ABUTMENT ; 
        PORT 
            LAYER Metal1 ;
                RECT 0 4.82 1.44 5.26 ; 
                RECT 0.175 3.53 0.335 4.47 ; 
                RECT 0.175 3.53 0.335 5.04 ; 
        END 
    END VDD 
    PIN VSS 
        DIRECTION INOUT ; 
        USE GROUND ; 
        SHAPE ABUTMENT ; 
        PORT 
            LAYER Metal1 ;
                RECT 0 -0.22 1.44 0.22 ; 
                RECT 0.175 0 0.335 1.15 ; 
                RECT 0.175 0.55 0.335 1.15 ; 
        END 
    END VSS 
END ectal_inv_1 
END LIBRARY 


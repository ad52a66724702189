VERSION 5.8 ; 
BUSBITCHARS "[]" ; 
DIVIDERCHAR "/" ; 
MACRO aon33__tap_1
    CLASS CORE WELLTAP ;
    FOREIGN aon33__tap_1 0 0 ;
    ORIGIN 0 0 ;
    SIZE 1.92 BY 4.07 ;
    SYMMETRY X Y ;
    SITE aon33_site ;
    PIN VGND 
        DIRECTION INOUT ; 
        USE GROUND ; 
        SHAPE ABUTMENT ; 
        PORT 
            LAYER met1 ;
                RECT 0 -0.24 1.92 0.24 ; 
        END 
    END VGND 
    PIN VNB 
        DIRECTION INOUT ; 
        USE GROUND ; 
        PORT 
            LAYER pwell ;
                RECT 0.49 1.065 1.43 1.335 ; 
        END 
    END VNB 
    PIN VPB 
        DIRECTION INOUT ; 
        USE POWER ; 
        PORT 
            LAYER nwell ;
                RECT 0 1.85 1.92 4.07 ; 
        END 
    END VPB 
    PIN VPWR 
        DIRECTION INOUT ; 
        USE POWER ; 
        SHAPE ABUTMENT ; 
        PORT 
            LAYER met1 ;
                RECT 0 3.83 1.92 4.31 ; 
        END 
    END VPWR 
    OBS 
        LAYER li1 ;
            RECT 0 -0.24 1.92 0.24 ; 
            RECT 0 3.83 1.92 4.31 ; 
            RECT 0.585 0 1.33 1.285 ; 
            RECT 0.31 2.765 1.605 4.07 ; 
    END 
END aon33__tap_1 
END LIBRARY 


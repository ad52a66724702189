VERSION 5.8 ; 
BUSBITCHARS "[]" ; 
DIVIDERCHAR "/" ; 
MACRO aon33__tap_1
    CLASS CORE WELLTAP ;
    FOREIGN aon33__tap_1 0 0 ;
    ORIGIN 0 0 ;
    SIZE 1.44 BY 4.07 ;
    SYMMETRY X Y ;
    SITE aon33_site ;
    PIN VGND 
        DIRECTION INOUT ; 
        USE GROUND ; 
        SHAPE ABUTMENT ; 
        PORT 
            LAYER met1 ;
                RECT 0 -0.24 1.44 0.24 ; 
        END 
    END VGND 
    PIN VNB 
        DIRECTION INOUT ; 
        USE GROUND ; 
        PORT 
            LAYER pwell ;
                RECT 0.49 0.225 0.95 0.87 ; 
        END 
    END VNB 
    PIN VPB 
        DIRECTION INOUT ; 
        USE POWER ; 
        PORT 
            LAYER nwell ;
                RECT 0 1.85 1.44 4.07 ; 
        END 
    END VPB 
    PIN VPWR 
        DIRECTION INOUT ; 
        USE POWER ; 
        SHAPE ABUTMENT ; 
        PORT 
            LAYER met1 ;
                RECT 0 3.83 1.44 4.31 ; 
        END 
    END VPWR 
    OBS 
        LAYER li1 ;
            RECT 0 -0.24 1.44 0.24 ; 
            RECT 0 3.83 1.44 4.31 ; 
            RECT 0.535 0 0.905 0.82 ; 
            RECT 0.445 3.525 0.99 4.07 ; 
    END 
END aon33__tap_1 
END LIBRARY 


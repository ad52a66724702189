VERSION 5.8 ; 
BUSBITCHARS "[]" ; 
DIVIDERCHAR "/" ; 
MACRO aon33__inv_1
    CLASS CORE  ;
    FOREIGN aon33__inv_1 0 0 ;
    ORIGIN 0 0 ;
    SIZE 1.92 BY 4.07 ;
    SYMMETRY X Y ;
    SITE aon33_site ;
    PIN A 
        DIRECTION INPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met1 ;
                RECT 0.575 1.115 0.865 2.955 ; 
        END 
    END A 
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
                RECT 0 0 1.92 1.85 ; 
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
    PIN Y 
        DIRECTION OUTPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met1 ;
                RECT 1.055 0.41 1.345 3.66 ; 
        END 
    END Y 
    OBS 
        LAYER li1 ;
            RECT 0 -0.24 1.92 0.24 ; 
            RECT 0 3.83 1.92 4.31 ; 
            RECT 0.445 1.46 0.99 2.03 ; 
            RECT 0.205 0 0.575 1.195 ; 
            RECT 0.205 2.38 0.575 4.07 ; 
            RECT 1.015 0.65 1.385 1.255 ; 
            RECT 1.015 2.235 1.385 3.625 ; 
    END 
END aon33__inv_1 
END LIBRARY 


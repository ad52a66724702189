VERSION 5.8 ; 
BUSBITCHARS "[]" ; 
DIVIDERCHAR "/" ; 
MACRO aon33__inv_4
    CLASS CORE  ;
    FOREIGN aon33__inv_4 0 0 ;
    ORIGIN 0 0 ;
    SIZE 4.32 BY 4.07 ;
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
                RECT 0 -0.24 4.32 0.24 ; 
        END 
    END VGND 
    PIN VNB 
        DIRECTION INOUT ; 
        USE GROUND ; 
        PORT 
            LAYER pwell ;
                RECT 0 0 4.32 1.85 ; 
        END 
    END VNB 
    PIN VPB 
        DIRECTION INOUT ; 
        USE POWER ; 
        PORT 
            LAYER nwell ;
                RECT 0 1.85 4.32 4.07 ; 
        END 
    END VPB 
    PIN VPWR 
        DIRECTION INOUT ; 
        USE POWER ; 
        SHAPE ABUTMENT ; 
        PORT 
            LAYER met1 ;
                RECT 0 3.83 4.32 4.31 ; 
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
            RECT 0 -0.24 4.32 0.24 ; 
            RECT 0 3.83 4.32 4.31 ; 
            RECT 0.56 1.46 3.355 2.03 ; 
            RECT 0.205 0 0.575 1.195 ; 
            RECT 0.205 2.38 0.575 4.07 ; 
            RECT 1.015 0.65 1.385 1.255 ; 
            RECT 1.015 2.235 1.385 3.625 ; 
            RECT 1.825 0 2.195 1.195 ; 
            RECT 1.825 2.38 2.195 4.07 ; 
            RECT 2.635 0.65 3.005 1.255 ; 
            RECT 2.635 2.235 3.005 3.625 ; 
            RECT 3.445 0 3.815 1.195 ; 
            RECT 3.445 2.38 3.815 4.07 ; 
        LAYER met1 ;
            RECT 1.055 0.645 2.98 1.295 ; 
            RECT 1.055 2.195 2.98 2.845 ; 
    END 
END aon33__inv_4 
END LIBRARY 


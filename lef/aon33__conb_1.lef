VERSION 5.8 ; 
BUSBITCHARS "[]" ; 
DIVIDERCHAR "/" ; 
MACRO aon33__conb_1
    CLASS CORE  ;
    FOREIGN aon33__conb_1 0 0 ;
    ORIGIN 0 0 ;
    SIZE 2.4 BY 4.07 ;
    SYMMETRY X Y ;
    SITE aon33_site ;
    PIN HI 
        DIRECTION OUTPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met1 ;
                RECT 0.095 0.41 0.385 3.66 ; 
        END 
    END HI 
    PIN LO 
        DIRECTION OUTPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met1 ;
                RECT 2.015 0.41 2.305 3.66 ; 
        END 
    END LO 
    PIN VGND 
        DIRECTION INOUT ; 
        USE GROUND ; 
        SHAPE ABUTMENT ; 
        PORT 
            LAYER met1 ;
                RECT 0 -0.24 2.4 0.24 ; 
        END 
    END VGND 
    PIN VNB 
        DIRECTION INOUT ; 
        USE GROUND ; 
        PORT 
            LAYER pwell ;
                RECT 0 0 2.4 1.85 ; 
        END 
    END VNB 
    PIN VPB 
        DIRECTION INOUT ; 
        USE POWER ; 
        PORT 
            LAYER nwell ;
                RECT 0 1.85 2.4 4.07 ; 
        END 
    END VPB 
    PIN VPWR 
        DIRECTION INOUT ; 
        USE POWER ; 
        SHAPE ABUTMENT ; 
        PORT 
            LAYER met1 ;
                RECT 0 3.83 2.4 4.31 ; 
        END 
    END VPWR 
    OBS 
        LAYER li1 ;
            RECT 0 -0.24 2.4 0.24 ; 
            RECT 0 3.83 2.4 4.31 ; 
            RECT 0.44 1.46 0.985 2.03 ; 
            RECT 1.415 1.46 1.96 2.03 ; 
            RECT 1.015 0 1.385 1.195 ; 
            RECT 1.015 2.38 1.385 4.07 ; 
            RECT 0.205 0.65 0.575 2.03 ; 
            RECT 1.825 1.46 2.195 3.625 ; 
            RECT 0.205 2.235 0.575 3.625 ; 
            RECT 0.155 2.235 0.575 3.625 ; 
            RECT 1.825 0.65 2.195 1.255 ; 
            RECT 1.825 0.65 2.245 1.255 ; 
    END 
END aon33__conb_1 
END LIBRARY 


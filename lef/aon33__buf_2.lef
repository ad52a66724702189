VERSION 5.8 ; 
BUSBITCHARS "[]" ; 
DIVIDERCHAR "/" ; 
MACRO aon33__buf_2
    CLASS CORE  ;
    FOREIGN aon33__buf_2 0 0 ;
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
    PIN X 
        DIRECTION OUTPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met1 ;
                RECT 2.975 0.41 3.265 3.66 ; 
        END 
    END X 
    OBS 
        LAYER li1 ;
            RECT 0 -0.24 4.32 0.24 ; 
            RECT 0 3.83 4.32 4.31 ; 
            RECT 0.445 1.46 0.99 2.03 ; 
            RECT 2.47 1.46 3.765 2.03 ; 
            RECT 0.635 0 1.005 1.195 ; 
            RECT 2.125 0 2.495 1.195 ; 
            RECT 3.745 0 4.115 1.195 ; 
            RECT 0.635 2.38 1.005 4.07 ; 
            RECT 2.125 2.38 2.495 4.07 ; 
            RECT 3.745 2.38 4.115 4.07 ; 
            RECT 1.445 0.65 1.815 3.625 ; 
            RECT 1.445 1.46 3.765 2.03 ; 
            RECT 2.935 0.65 3.305 1.255 ; 
            RECT 2.935 2.235 3.305 3.625 ; 
    END 
END aon33__buf_2 
END LIBRARY 


VERSION 5.8 ; 
BUSBITCHARS "[]" ; 
DIVIDERCHAR "/" ; 
MACRO aon33__header_single
    CLASS CORE  ;
    FOREIGN aon33__header_single 0 0 ;
    ORIGIN 0 0 ;
    SIZE 17.76 BY 4.07 ;
    SYMMETRY X Y ;
    SITE aon33_site ;
    PIN SLEEP 
        DIRECTION INPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met1 ;
                RECT 8.735 0.41 9.025 2.215 ; 
        END 
    END SLEEP 
    PIN VGND 
        DIRECTION INOUT ; 
        USE GROUND ; 
        SHAPE ABUTMENT ; 
        PORT 
            LAYER met1 ;
                RECT 0 -0.24 17.76 0.24 ; 
        END 
    END VGND 
    PIN VNB 
        DIRECTION INOUT ; 
        USE GROUND ; 
        PORT 
            LAYER pwell ;
                RECT 0 0 17.76 1.85 ; 
        END 
    END VNB 
    PIN VPB 
        DIRECTION INOUT ; 
        USE POWER ; 
        PORT 
            LAYER nwell ;
                RECT 0 1.85 17.76 4.07 ; 
        END 
    END VPB 
    PIN VPWR 
        DIRECTION INOUT ; 
        USE POWER ; 
        SHAPE ABUTMENT ; 
        PORT 
            LAYER met1 ;
                RECT 0 3.83 17.76 4.31 ; 
        END 
    END VPWR 
    PIN VVPWR 
        DIRECTION INOUT ; 
        USE POWER ; 
        PORT 
            LAYER met2 ;
                RECT 1.055 2.385 1.345 3.66 ; 
                RECT 2.495 2.385 2.785 3.66 ; 
                RECT 4.415 2.385 4.705 3.66 ; 
                RECT 5.855 2.385 6.145 3.66 ; 
                RECT 7.295 2.385 7.585 3.66 ; 
                RECT 9.215 2.385 9.505 3.66 ; 
                RECT 10.655 2.385 10.945 3.66 ; 
                RECT 12.575 2.385 12.865 3.66 ; 
                RECT 14.015 2.385 14.305 3.66 ; 
                RECT 15.455 2.385 15.745 3.66 ; 
                RECT 17.375 2.385 17.665 3.66 ; 
        END 
    END VVPWR 
    OBS 
        LAYER li1 ;
            RECT 0 -0.24 17.76 0.24 ; 
            RECT 0 3.83 17.76 4.31 ; 
            RECT 0.545 1.46 17.215 2.03 ; 
            RECT 0.19 2.365 0.56 4.07 ; 
            RECT 1 2.235 1.37 3.61 ; 
            RECT 1.81 2.365 2.18 4.07 ; 
            RECT 2.62 2.235 2.99 3.61 ; 
            RECT 3.43 2.365 3.8 4.07 ; 
            RECT 4.24 2.235 4.61 3.61 ; 
            RECT 5.05 2.365 5.42 4.07 ; 
            RECT 5.86 2.235 6.23 3.61 ; 
            RECT 6.67 2.365 7.04 4.07 ; 
            RECT 7.48 2.235 7.85 3.61 ; 
            RECT 8.29 2.365 8.66 4.07 ; 
            RECT 9.1 2.235 9.47 3.61 ; 
            RECT 9.91 2.365 10.28 4.07 ; 
            RECT 10.72 2.235 11.09 3.61 ; 
            RECT 11.53 2.365 11.9 4.07 ; 
            RECT 12.34 2.235 12.71 3.61 ; 
            RECT 13.15 2.365 13.52 4.07 ; 
            RECT 13.96 2.235 14.33 3.61 ; 
            RECT 14.77 2.365 15.14 4.07 ; 
            RECT 15.58 2.235 15.95 3.61 ; 
            RECT 16.39 2.365 16.76 4.07 ; 
            RECT 17.2 2.235 17.57 3.61 ; 
        LAYER met1 ;
            RECT 1 2.385 17.665 3.66 ; 
    END 
END aon33__header_single 
END LIBRARY 


# Written by the asterpad geometry core (asterpad-cells); rebuild with make views.
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
UNITS
    DATABASE MICRONS 1000 ;
END UNITS
MACRO asterpad__tap_1
    CLASS CORE WELLTAP ;
    FOREIGN asterpad__tap_1 ;
    ORIGIN 0.000 0.000 ;
    SIZE 0.480 BY 4.070 ;
    SYMMETRY X Y ;
    SITE asterpad_site ;
    PIN VGND
        DIRECTION INOUT ;
        USE GROUND ;
        PORT
            LAYER met1 ;
                RECT 0.000 -0.240 0.480 0.240 ;
        END
    END VGND
    PIN VNB
        DIRECTION INOUT ;
        USE GROUND ;
        PORT
            LAYER pwell ;
                RECT 0.000 0.000 0.480 1.765 ;
        END
    END VNB
    PIN VPB
        DIRECTION INOUT ;
        USE POWER ;
        PORT
            LAYER nwell ;
                RECT 0.000 1.765 0.480 4.070 ;
        END
    END VPB
    PIN VPWR
        DIRECTION INOUT ;
        USE POWER ;
        PORT
            LAYER met1 ;
                RECT 0.000 3.830 0.480 4.310 ;
        END
    END VPWR
    OBS
        LAYER li1 ;
            RECT 0.000 -0.240 0.480 0.240 ;
            RECT 0.000 3.830 0.480 4.310 ;
    END
END asterpad__tap_1
END LIBRARY


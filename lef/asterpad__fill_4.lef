# Written by the asterpad geometry core (asterpad-cells); rebuild with make views.
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
UNITS
    DATABASE MICRONS 1000 ;
END UNITS
MACRO asterpad__fill_4
    CLASS CORE SPACER ;
    FOREIGN asterpad__fill_4 ;
    ORIGIN 0.000 0.000 ;
    SIZE 1.920 BY 4.070 ;
    SYMMETRY X Y ;
    SITE asterpad_site ;
    PIN VGND
        DIRECTION INOUT ;
        USE GROUND ;
        PORT
            LAYER met1 ;
                RECT 0.000 -0.240 1.920 0.240 ;
        END
    END VGND
    PIN VNB
        DIRECTION INOUT ;
        USE GROUND ;
        PORT
            LAYER pwell ;
                RECT 0.000 0.000 1.920 1.765 ;
        END
    END VNB
    PIN VPB
        DIRECTION INOUT ;
        USE POWER ;
        PORT
            LAYER nwell ;
                RECT 0.000 1.765 1.920 4.070 ;
        END
    END VPB
    PIN VPWR
        DIRECTION INOUT ;
        USE POWER ;
        PORT
            LAYER met1 ;
                RECT 0.000 3.830 1.920 4.310 ;
        END
    END VPWR
    OBS
        LAYER li1 ;
            RECT 0.000 -0.240 1.920 0.240 ;
            RECT 0.000 3.830 1.920 4.310 ;
    END
END asterpad__fill_4
END LIBRARY


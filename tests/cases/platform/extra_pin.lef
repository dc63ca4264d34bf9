# ------------------------------------------------------------------------------
# extra_pin.lef   asterpad-cells LEF of asterpad__inv_1 plus an input B
# ------------------------------------------------------------------------------
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
UNITS
    DATABASE MICRONS 1000 ;
END UNITS
MACRO asterpad__inv_1
    CLASS CORE ;
    FOREIGN asterpad__inv_1 ;
    ORIGIN 0.000 0.000 ;
    SIZE 1.440 BY 4.070 ;
    SYMMETRY X Y ;
    SITE asterpad_site ;
    PIN A
        DIRECTION INPUT ;
        USE SIGNAL ;
        ANTENNAGATEAREA 1.050000 ;
        PORT
            LAYER li1 ;
                RECT 0.635 1.495 0.805 1.835 ;
        END
    END A
    PIN B
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER li1 ;
                RECT 0.635 2.500 0.805 2.840 ;
        END
    END B
    PIN VGND
        DIRECTION INOUT ;
        USE GROUND ;
        PORT
            LAYER met1 ;
                RECT 0.000 -0.240 1.440 0.240 ;
        END
    END VGND
    PIN VNB
        DIRECTION INOUT ;
        USE GROUND ;
        PORT
            LAYER pwell ;
                RECT 0.000 0.000 1.440 1.765 ;
        END
    END VNB
    PIN VPB
        DIRECTION INOUT ;
        USE POWER ;
        PORT
            LAYER nwell ;
                RECT 0.000 1.765 1.440 4.070 ;
        END
    END VPB
    PIN VPWR
        DIRECTION INOUT ;
        USE POWER ;
        PORT
            LAYER met1 ;
                RECT 0.000 3.830 1.440 4.310 ;
        END
    END VPWR
    PIN Y
        DIRECTION OUTPUT ;
        USE SIGNAL ;
        ANTENNADIFFAREA 0.556500 ;
        PORT
            LAYER li1 ;
                RECT 0.975 0.680 1.285 3.520 ;
        END
    END Y
    OBS
        LAYER li1 ;
            RECT 0.000 -0.240 1.440 0.240 ;
            RECT 0.000 3.830 1.440 4.310 ;
            RECT 0.195 -0.240 0.365 1.010 ;
            RECT 0.195 2.170 0.365 4.310 ;
    END
END asterpad__inv_1
END LIBRARY


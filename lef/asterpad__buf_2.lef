# Written by the asterpad geometry core (asterpad-cells); rebuild with make views.
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
UNITS
    DATABASE MICRONS 1000 ;
END UNITS
MACRO asterpad__buf_2
    CLASS CORE ;
    FOREIGN asterpad__buf_2 ;
    ORIGIN 0.000 0.000 ;
    SIZE 3.360 BY 4.070 ;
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
    PIN VGND
        DIRECTION INOUT ;
        USE GROUND ;
        PORT
            LAYER met1 ;
                RECT 0.000 -0.240 3.360 0.240 ;
        END
    END VGND
    PIN VNB
        DIRECTION INOUT ;
        USE GROUND ;
        PORT
            LAYER pwell ;
                RECT 0.000 0.000 3.360 1.765 ;
        END
    END VNB
    PIN VPB
        DIRECTION INOUT ;
        USE POWER ;
        PORT
            LAYER nwell ;
                RECT 0.000 1.765 3.360 4.070 ;
        END
    END VPB
    PIN VPWR
        DIRECTION INOUT ;
        USE POWER ;
        PORT
            LAYER met1 ;
                RECT 0.000 3.830 3.360 4.310 ;
        END
    END VPWR
    PIN X
        DIRECTION OUTPUT ;
        USE SIGNAL ;
        ANTENNADIFFAREA 0.588000 ;
        PORT
            LAYER li1 ;
                RECT 1.595 0.680 1.925 3.520 ;
        END
    END X
    OBS
        LAYER li1 ;
            RECT 0.000 -0.240 3.360 0.240 ;
            RECT 0.000 3.830 3.360 4.310 ;
            RECT 0.195 0.680 0.365 3.520 ;
            RECT 0.195 1.155 1.420 1.325 ;
            RECT 1.250 1.255 1.420 1.585 ;
            RECT 0.895 -0.240 1.225 0.930 ;
            RECT 0.975 2.170 1.145 4.310 ;
            RECT 2.455 -0.240 2.785 0.930 ;
            RECT 2.535 2.170 2.705 4.310 ;
    END
END asterpad__buf_2
END LIBRARY


# Written by the asterpad geometry core (asterpad-cells); rebuild with make views.
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
UNITS
    DATABASE MICRONS 1000 ;
END UNITS
MACRO asterpad__tie_1
    CLASS CORE ;
    FOREIGN asterpad__tie_1 ;
    ORIGIN 0.000 0.000 ;
    SIZE 1.440 BY 4.070 ;
    SYMMETRY X Y ;
    SITE asterpad_site ;
    PIN HI
        DIRECTION OUTPUT ;
        USE SIGNAL ;
        ANTENNAGATEAREA 0.210000 ;
        ANTENNADIFFAREA 0.198750 ;
        PORT
            LAYER li1 ;
                RECT 0.155 1.075 0.415 2.805 ;
                RECT 0.155 1.075 0.805 1.405 ;
        END
    END HI
    PIN LO
        DIRECTION OUTPUT ;
        USE SIGNAL ;
        ANTENNAGATEAREA 0.375000 ;
        ANTENNADIFFAREA 0.111300 ;
        PORT
            LAYER li1 ;
                RECT 1.025 0.590 1.285 1.905 ;
                RECT 0.635 1.575 1.285 1.905 ;
        END
    END LO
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
    OBS
        LAYER li1 ;
            RECT 0.000 -0.240 1.440 0.240 ;
            RECT 0.000 3.830 1.440 4.310 ;
            RECT 0.165 -0.240 0.495 0.840 ;
            RECT 0.945 2.215 1.275 4.310 ;
    END
END asterpad__tie_1
END LIBRARY


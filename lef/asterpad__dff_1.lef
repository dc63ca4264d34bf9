# Written by the asterpad geometry core (asterpad-cells); rebuild with make views.
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
UNITS
    DATABASE MICRONS 1000 ;
END UNITS
MACRO asterpad__dff_1
    CLASS CORE ;
    FOREIGN asterpad__dff_1 ;
    ORIGIN 0.000 0.000 ;
    SIZE 11.040 BY 4.070 ;
    SYMMETRY X Y ;
    SITE asterpad_site ;
    PIN CLK
        DIRECTION INPUT ;
        USE SIGNAL ;
        ANTENNAGATEAREA 1.050000 ;
        PORT
            LAYER li1 ;
                RECT 0.635 1.495 0.805 1.835 ;
        END
    END CLK
    PIN D
        DIRECTION INPUT ;
        USE SIGNAL ;
        ANTENNAGATEAREA 1.050000 ;
        PORT
            LAYER li1 ;
                RECT 9.275 1.495 9.445 1.835 ;
        END
    END D
    PIN Q
        DIRECTION OUTPUT ;
        USE SIGNAL ;
        ANTENNADIFFAREA 0.556500 ;
        PORT
            LAYER li1 ;
                RECT 10.465 0.680 10.885 3.520 ;
        END
    END Q
    PIN VGND
        DIRECTION INOUT ;
        USE GROUND ;
        PORT
            LAYER met1 ;
                RECT 0.000 -0.240 11.040 0.240 ;
        END
    END VGND
    PIN VNB
        DIRECTION INOUT ;
        USE GROUND ;
        PORT
            LAYER pwell ;
                RECT 0.000 0.000 11.040 1.765 ;
        END
    END VNB
    PIN VPB
        DIRECTION INOUT ;
        USE POWER ;
        PORT
            LAYER nwell ;
                RECT 0.000 1.765 11.040 4.070 ;
        END
    END VPB
    PIN VPWR
        DIRECTION INOUT ;
        USE POWER ;
        PORT
            LAYER met1 ;
                RECT 0.000 3.830 11.040 4.310 ;
        END
    END VPWR
    OBS
        LAYER li1 ;
            RECT 0.000 -0.240 11.040 0.240 ;
            RECT 0.000 3.830 11.040 4.310 ;
            RECT 0.975 -0.240 1.145 1.010 ;
            RECT 0.975 2.170 1.145 4.310 ;
            RECT 3.085 -0.240 3.255 1.010 ;
            RECT 3.085 2.170 3.255 4.310 ;
            RECT 6.385 -0.240 6.555 1.010 ;
            RECT 6.385 2.170 6.555 4.310 ;
            RECT 9.685 -0.240 9.855 1.010 ;
            RECT 9.685 2.170 9.855 4.310 ;
            RECT 0.195 0.680 0.365 3.520 ;
            RECT 1.755 0.470 1.925 3.520 ;
            RECT 1.365 1.210 1.535 2.120 ;
            RECT 2.305 0.680 2.475 3.520 ;
            RECT 3.925 0.590 4.095 2.805 ;
            RECT 4.765 0.605 4.935 3.520 ;
            RECT 5.605 0.680 5.775 3.520 ;
            RECT 7.225 0.590 7.395 2.805 ;
            RECT 8.065 0.605 8.235 3.520 ;
            RECT 8.905 0.680 9.075 3.520 ;
            RECT 2.695 0.840 2.865 1.835 ;
            RECT 3.535 1.495 3.705 2.490 ;
            RECT 4.315 1.075 4.485 1.405 ;
            RECT 4.315 1.575 4.485 2.860 ;
            RECT 5.155 0.470 5.325 1.435 ;
            RECT 5.155 1.605 5.325 2.120 ;
            RECT 5.995 0.840 6.165 1.835 ;
            RECT 6.835 1.495 7.005 1.835 ;
            RECT 7.615 0.470 7.785 1.405 ;
            RECT 7.615 1.575 7.785 2.120 ;
            RECT 8.455 1.105 8.625 1.435 ;
            RECT 8.455 1.605 8.625 2.860 ;
            RECT 10.075 1.495 10.245 2.490 ;
        LAYER met1 ;
            RECT 1.695 0.440 7.845 0.670 ;
            RECT 5.935 0.810 8.295 1.040 ;
            RECT 2.635 0.810 4.995 1.040 ;
            RECT 0.135 1.180 8.685 1.410 ;
            RECT 5.545 1.550 7.065 1.780 ;
            RECT 0.135 1.920 7.845 2.150 ;
            RECT 2.245 2.290 10.305 2.520 ;
            RECT 1.695 2.660 8.685 2.890 ;
    END
END asterpad__dff_1
END LIBRARY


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
        PORT
            LAYER li1 ;
                RECT 0.635 1.495 0.805 1.835 ;
        END
    END CLK
    PIN D
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER li1 ;
                RECT 2.555 0.605 2.725 3.520 ;
        END
    END D
    PIN Q
        DIRECTION OUTPUT ;
        USE SIGNAL ;
        PORT
            LAYER li1 ;
                RECT 10.425 0.680 10.885 3.520 ;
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
            RECT 5.015 -0.240 5.185 1.010 ;
            RECT 5.015 2.170 5.185 4.310 ;
            RECT 8.315 -0.240 8.485 1.010 ;
            RECT 8.315 2.170 8.485 4.310 ;
            RECT 9.645 -0.240 9.815 1.010 ;
            RECT 9.645 2.170 9.815 4.310 ;
            RECT 0.195 0.680 0.365 3.520 ;
            RECT 1.755 0.680 1.925 3.520 ;
            RECT 1.365 1.210 1.535 2.120 ;
            RECT 3.335 0.470 3.505 3.520 ;
            RECT 4.175 0.590 4.345 2.805 ;
            RECT 5.795 0.680 5.965 3.520 ;
            RECT 6.635 0.470 6.805 3.520 ;
            RECT 7.475 0.590 7.645 2.805 ;
            RECT 9.095 0.680 9.265 3.520 ;
            RECT 2.945 1.105 3.115 1.435 ;
            RECT 2.945 1.605 3.115 2.490 ;
            RECT 3.785 0.840 3.955 1.405 ;
            RECT 3.785 1.575 3.955 2.120 ;
            RECT 4.565 1.495 4.735 1.835 ;
            RECT 5.405 0.470 5.575 1.835 ;
            RECT 6.245 0.840 6.415 1.435 ;
            RECT 6.245 1.605 6.415 2.120 ;
            RECT 7.085 1.075 7.255 1.405 ;
            RECT 7.085 1.575 7.255 2.490 ;
            RECT 7.865 1.495 8.035 1.835 ;
            RECT 8.705 0.470 8.875 1.835 ;
            RECT 10.035 0.470 10.205 1.835 ;
        LAYER met1 ;
            RECT 3.275 0.440 5.635 0.670 ;
            RECT 6.575 0.440 10.265 0.670 ;
            RECT 1.695 0.810 6.475 1.040 ;
            RECT 0.135 1.180 7.315 1.410 ;
            RECT 4.505 1.550 6.025 1.780 ;
            RECT 7.805 1.550 9.325 1.780 ;
            RECT 0.135 1.920 6.475 2.150 ;
            RECT 1.695 2.290 7.315 2.520 ;
    END
END asterpad__dff_1
END LIBRARY


# ------------------------------------------------------------------------------
# no_end.lef   cell LEF whose macro is never closed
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
        PORT
            LAYER li1 ;
                RECT 0.155 1.495 0.325 1.835 ;
        END
    END A
END LIBRARY

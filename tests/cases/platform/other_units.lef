# ------------------------------------------------------------------------------
# other_units.lef   cell LEF at 2000 database units a micron
# ------------------------------------------------------------------------------
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
UNITS
    DATABASE MICRONS 2000 ;
END UNITS
MACRO asterpad__inv_1
    CLASS CORE ;
    FOREIGN asterpad__inv_1 ;
    ORIGIN 0.000 0.000 ;
    SIZE 1.440 BY 4.070 ;
    SYMMETRY X Y ;
    SITE asterpad_site ;
END asterpad__inv_1
END LIBRARY

# ------------------------------------------------------------------------------
# no_macro.lef   cell LEF whose only macro has another name
# ------------------------------------------------------------------------------
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
UNITS
    DATABASE MICRONS 1000 ;
END UNITS
MACRO asterpad__inv_10
    CLASS CORE ;
    FOREIGN asterpad__inv_10 ;
    ORIGIN 0.000 0.000 ;
    SIZE 1.440 BY 4.070 ;
    SYMMETRY X Y ;
    SITE asterpad_site ;
END asterpad__inv_10
END LIBRARY

# ------------------------------------------------------------------------------
# single_site.lef   site LEF without the double-height site
# ------------------------------------------------------------------------------
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
UNITS
    DATABASE MICRONS 1000 ;
END UNITS
SITE asterpad_site
    CLASS CORE ;
    SYMMETRY Y ;
    SIZE 0.480 BY 4.070 ;
END asterpad_site
END LIBRARY

# Written by the asterpad geometry core (asterpad-cells); rebuild with make views.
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
SITE asterpad_site_dbl
    CLASS CORE ;
    SYMMETRY Y ;
    SIZE 0.480 BY 8.140 ;
END asterpad_site_dbl
END LIBRARY


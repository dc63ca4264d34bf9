VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO broken_cell
    CLASS CORE ;
    ORIGIN 0.000 0.000 ;
    SIZE 0.960 BY 4.070 ;
    PIN A
        DIRECTION INPUT ;
        PORT
            LAYER li1 ;
                RECT 0.100 0.100 0.270 ;
        END
    END A
END broken_cell
END LIBRARY

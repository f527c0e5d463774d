# pair_small.lef as gatil wrote it before the MACRO line was mended, with the semicolon that lef21 puts after MACRO
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO pair_small ;
    CLASS BLOCK  ;
    FOREIGN pair_small  ;
    ORIGIN 0 0 ;
    SIZE 5.665 BY 6.25 ;
    PIN outn
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER met1 ;
                RECT 1.06 3.585 4.605 3.875 ;
        END
    END outn
    PIN inp
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER met1 ;
                RECT 1.06 1.935 4.605 2.225 ;
        END
    END inp
    PIN tail1
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER met1 ;
                RECT 1.06 4.065 4.605 4.355 ;
        END
    END tail1
    PIN outp
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER met1 ;
                RECT 1.06 4.545 4.605 4.835 ;
        END
    END outp
    PIN inn
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER met1 ;
                RECT 1.06 1.455 4.605 1.745 ;
        END
    END inn
    PIN vss
        DIRECTION INOUT ;
        USE GROUND ;
        PORT
            LAYER met1 ;
                RECT 1.06 5.025 5.335 5.315 ;
                RECT 1.06 0.975 5.335 1.265 ;
                RECT 0.125 0.125 5.54 0.535 ;
                RECT 0.125 5.715 5.54 6.125 ;
                RECT 0.125 0.125 0.535 6.125 ;
                RECT 5.13 0.125 5.54 6.125 ;
        END
    END vss
    OBS
        LAYER li1 ;
            RECT 1.12 2.425 1.29 5.255 ;
            RECT 1.655 2.425 1.825 3.815 ;
            RECT 2.2 2.425 2.37 4.295 ;
            RECT 2.745 2.425 2.915 4.775 ;
            RECT 3.29 2.425 3.46 4.295 ;
            RECT 3.835 2.425 4.005 3.815 ;
            RECT 4.375 2.425 4.545 5.255 ;
            RECT 1.385 0.945 1.555 1.295 ;
            RECT 1.93 1.905 2.1 2.255 ;
            RECT 2.475 1.425 2.645 1.775 ;
            RECT 3.02 1.425 3.19 1.775 ;
            RECT 3.565 1.905 3.735 2.255 ;
            RECT 4.11 0.945 4.28 1.295 ;
            RECT 0.125 0.125 5.54 0.535 ;
            RECT 0.125 5.715 5.54 6.125 ;
            RECT 0.125 0.125 0.535 6.125 ;
            RECT 5.13 0.125 5.54 6.125 ;
    END
END pair_small
END LIBRARY


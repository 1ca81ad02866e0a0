# no_via.def: A's net is routed on met1 over the pin but has no via

VERSION 5.8 ;
DIVIDERCHAR "/" ;
BUSBITCHARS "[]" ;
DESIGN case ;
UNITS DISTANCE MICRONS 1000 ;
DIEAREA ( 0 0 ) ( 4800 9990 ) ;
COMPONENTS 1 ;
    - u1 etm_case_1 + PLACED ( 960 3330 ) N ;
END COMPONENTS
NETS 1 ;
    - a ( u1 A ) + USE SIGNAL
      + ROUTED met1 ( 1200 4625 ) ( 3600 * ) ;
END NETS
END DESIGN

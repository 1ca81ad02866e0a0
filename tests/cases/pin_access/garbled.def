# garbled.def: the placement of u1 lost its closing parenthesis

VERSION 5.8 ;
DIVIDERCHAR "/" ;
BUSBITCHARS "[]" ;
DESIGN case ;
UNITS DISTANCE MICRONS 1000 ;
DIEAREA ( 0 0 ) ( 4800 9990 ) ;
COMPONENTS 1 ;
    - u1 etm_case_1 + PLACED ( 960 3330 N ;
END COMPONENTS
NETS 1 ;
    - a ( u1 A ) + USE SIGNAL
      + ROUTED met1 ( 1200 4625 ) ( 3600 * )
      NEW li1 ( 1200 4625 ) L1M1_PR ;
END NETS
END DESIGN

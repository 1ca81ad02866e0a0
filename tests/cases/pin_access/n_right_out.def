# n_right_out.def: N, the cut one grid right of Y's right edge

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
    - y ( u1 Y ) + USE SIGNAL
      + ROUTED met1 ( 2165 4625 ) ( 3600 * )
      NEW li1 ( 2165 4625 ) L1M1_PR ;
END NETS
END DESIGN

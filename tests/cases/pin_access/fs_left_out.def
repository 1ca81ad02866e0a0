# fs_left_out.def: FS, the cut one grid left of A's left edge

VERSION 5.8 ;
DIVIDERCHAR "/" ;
BUSBITCHARS "[]" ;
DESIGN case ;
UNITS DISTANCE MICRONS 1000 ;
DIEAREA ( 0 0 ) ( 4800 9990 ) ;
COMPONENTS 1 ;
    - u1 etm_case_1 + PLACED ( 960 3330 ) FS ;
END COMPONENTS
NETS 1 ;
    - a ( u1 A ) + USE SIGNAL
      + ROUTED met1 ( 1195 5750 ) ( 3600 * )
      NEW li1 ( 1195 5750 ) L1M1_PR ;
END NETS
END DESIGN

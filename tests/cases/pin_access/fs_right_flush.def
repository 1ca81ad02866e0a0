# fs_right_flush.def: FS, the cut on Y's right edge, below where Y would be unflipped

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
    - y ( u1 Y ) + USE SIGNAL
      + ROUTED met1 ( 2160 3900 ) ( 3600 * )
      NEW li1 ( 2160 3900 ) L1M1_PR ;
END NETS
END DESIGN

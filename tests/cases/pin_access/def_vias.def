# def_vias.def: vias defined in the DEF, by via rule on A (flush left) and by RECT on Y (flush right)

VERSION 5.8 ;
DIVIDERCHAR "/" ;
BUSBITCHARS "[]" ;
DESIGN case ;
UNITS DISTANCE MICRONS 1000 ;
DIEAREA ( 0 0 ) ( 4800 9990 ) ;
VIAS 2 ;
    - L1M1_PR_1 + VIARULE L1M1_PR + CUTSIZE 170 170 + LAYERS li1 mcon met1 + CUTSPACING 190 190
      + ENCLOSURE 0 0 60 30 ;
    - L1M1_PR_2 + RECT li1 ( -85 -85 ) ( 85 85 ) + RECT mcon ( -85 -85 ) ( 85 85 )
      + RECT met1 ( -145 -115 ) ( 145 115 ) ;
END VIAS
COMPONENTS 1 ;
    - u1 etm_case_1 + PLACED ( 960 3330 ) FS ;
END COMPONENTS
NETS 2 ;
    - a ( u1 A ) + USE SIGNAL
      + ROUTED met1 ( 1200 5750 ) ( 3600 * )
      NEW li1 ( 1200 5750 ) L1M1_PR_1 ;
    - y ( u1 Y ) + USE SIGNAL
      + ROUTED met1 ( 2160 3900 ) ( 3600 * )
      NEW li1 ( 2160 3900 ) L1M1_PR_2 ;
END NETS
END DESIGN

# def_via_out.def: a DEF via by via rule whose ORIGIN moves its cut a grid left of A

VERSION 5.8 ;
DIVIDERCHAR "/" ;
BUSBITCHARS "[]" ;
DESIGN case ;
UNITS DISTANCE MICRONS 1000 ;
DIEAREA ( 0 0 ) ( 4800 9990 ) ;
VIAS 1 ;
    - L1M1_PR_1 + VIARULE L1M1_PR + CUTSIZE 170 170 + LAYERS li1 mcon met1 + CUTSPACING 190 190
      + ENCLOSURE 0 0 60 30 + ORIGIN -5 0 ;
END VIAS
COMPONENTS 1 ;
    - u1 etm_case_1 + PLACED ( 960 3330 ) N ;
END COMPONENTS
NETS 1 ;
    - a ( u1 A ) + USE SIGNAL
      + ROUTED met1 ( 1200 4625 ) ( 3600 * )
      NEW li1 ( 1200 4625 ) L1M1_PR_1 ;
END NETS
END DESIGN

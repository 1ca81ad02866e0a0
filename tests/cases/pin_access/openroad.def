# openroad.def: a chain of two in OpenROAD's style, pins, tracks, a tap, ports and a met2 hop

VERSION 5.8 ;
DIVIDERCHAR "/" ;
BUSBITCHARS "[]" ;
DESIGN chain ;
UNITS DISTANCE MICRONS 1000 ;
DIEAREA ( 0 0 ) ( 4800 9990 ) ;
ROW ROW_0 etm_core 480 0 N DO 8 BY 1 STEP 480 0 ;
ROW ROW_1 etm_core 480 3330 FS DO 8 BY 1 STEP 480 0 ;
TRACKS X 240 DO 10 STEP 480 LAYER li1 ;
TRACKS Y 185 DO 27 STEP 370 LAYER li1 ;
TRACKS X 185 DO 13 STEP 370 LAYER met1 ;
TRACKS Y 185 DO 27 STEP 370 LAYER met1 ;
GCELLGRID X 0 DO 2 STEP 2400 ;
GCELLGRID Y 0 DO 2 STEP 4995 ;
COMPONENTS 3 ;
    - TAP_0 etm_tap_case + SOURCE DIST + FIXED ( 480 0 ) N ;
    - u1 etm_case_1 + PLACED ( 960 0 ) N ;
    - u2 etm_case_1 + PLACED ( 960 3330 ) FS ;
END COMPONENTS
PINS 2 ;
    - in + NET in + DIRECTION INPUT + USE SIGNAL
      + PORT
        + LAYER met1 ( -400 -70 ) ( 400 70 )
        + PLACED ( 4400 1295 ) N ;
    - out + NET out + DIRECTION OUTPUT + USE SIGNAL
      + PORT
        + LAYER met1 ( -400 -70 ) ( 400 70 )
        + PLACED ( 4400 4625 ) N ;
END PINS
SPECIALNETS 1 ;
    - VPWR ( * VPWR ) + USE POWER ;
END SPECIALNETS
NETS 3 ;
    - in ( PIN in ) ( u1 A ) + USE SIGNAL
      + ROUTED met1 ( 1200 1295 ) ( 4320 * 0 )
      NEW li1 ( 1200 1295 ) L1M1_PR ;
    - n1 ( u2 A ) ( u1 Y ) + USE SIGNAL
      + ROUTED met1 ( 2160 1665 ) ( 2400 * )
      NEW met1 ( 1200 5365 ) ( 2400 * )
      NEW met2 ( 2400 1665 ) ( * 5365 )
      NEW li1 ( 2160 1665 ) L1M1_PR
      NEW met1 ( 2400 1665 ) M1M2_PR
      NEW met1 ( 2400 5365 ) M1M2_PR
      NEW li1 ( 1200 5365 ) L1M1_PR ;
    - out ( PIN out ) ( u2 Y ) + USE SIGNAL
      + ROUTED met1 ( 2160 4625 ) ( 4320 * 0 )
      NEW li1 ( 2160 4625 ) L1M1_PR RECT ( -85 -85 85 85 ) ;
END NETS
END DESIGN

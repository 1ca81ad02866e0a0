# cell.lef: a 3-site cell with etm_inv_1's pins, A on the left, Y on the right

VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO etm_case_1
  CLASS CORE ;
  ORIGIN 0.000 0.000 ;
  SIZE 1.440 BY 3.330 ;
  SYMMETRY X Y ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.155 0.740 0.355 2.220 ;
    END
  END A
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met1 ;
        RECT 0.000 3.090 1.440 3.570 ;
    END
  END VPWR
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 1.005 0.725 1.285 2.935 ;
    END
  END Y
  OBS
      LAYER li1 ;
        RECT 0.545 0.085 0.715 1.055 ;
  END
END etm_case_1

END LIBRARY

# etm_xor2_1: LEF of the datasheet tests

VERSION 5.7 ;

MACRO etm_xor2_1
  CLASS CORE ;
  ORIGIN 0.000 0.000 ;
  SIZE 5.760 BY 3.330 ;
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
  END VGND
END etm_xor2_1

END LIBRARY

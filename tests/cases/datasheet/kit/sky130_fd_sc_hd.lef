# kit hd LEF of the datasheet tests

MACRO sky130_fd_sc_hd__inv_1
  CLASS CORE ;
  SIZE 1.380000 BY 2.720000 ;
  PIN A
    DIRECTION INPUT ;
  END A
  PIN VGND
    DIRECTION INOUT ;
  END VGND
  PIN VNB
    DIRECTION INOUT ;
  END VNB
  PIN VPB
    DIRECTION INOUT ;
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
  END VPWR
  PIN Y
    DIRECTION OUTPUT ;
  END Y
END sky130_fd_sc_hd__inv_1

MACRO sky130_fd_sc_hd__tapvpwrvgnd_1
  CLASS CORE WELLTAP ;
  SIZE 0.460000 BY 2.720000 ;
  PIN VGND
    DIRECTION INOUT ;
  END VGND
  PIN VPWR
    DIRECTION INOUT ;
  END VPWR
END sky130_fd_sc_hd__tapvpwrvgnd_1

MACRO sky130_fd_sc_hd__xor2_1
  CLASS CORE ;
  SIZE 3.220000 BY 2.720000 ;
  PIN A
    DIRECTION INPUT ;
  END A
  PIN B
    DIRECTION INPUT ;
  END B
  PIN VGND
    DIRECTION INOUT ;
  END VGND
  PIN VNB
    DIRECTION INOUT ;
  END VNB
  PIN VPB
    DIRECTION INOUT ;
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
  END VPWR
  PIN X
    DIRECTION OUTPUT ;
  END X
END sky130_fd_sc_hd__xor2_1

END LIBRARY

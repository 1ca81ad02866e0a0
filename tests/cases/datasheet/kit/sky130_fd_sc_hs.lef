# kit LEF of the datasheet tests

MACRO sky130_fd_sc_hs__inv_1
  CLASS CORE ;
  SIZE 1.440000 BY 3.330000 ;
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
END sky130_fd_sc_hs__inv_1

MACRO sky130_fd_sc_hs__tapvpwrvgnd_1
  CLASS CORE WELLTAP ;
  SIZE 0.480000 BY 3.330000 ;
  PIN VGND
    DIRECTION INOUT ;
  END VGND
  PIN VPWR
    DIRECTION INOUT ;
  END VPWR
END sky130_fd_sc_hs__tapvpwrvgnd_1

END LIBRARY

# written by tech/lef.tcl from build/mag/sbl_buf_x2_pcb.mag
VERSION 5.7 ;
  DIVIDERCHAR "/" ;
  BUSBITCHARS "[]" ;
MACRO sbl_buf_x2_pcb
  CLASS CORE ;
  FOREIGN sbl_buf_x2_pcb ;
  ORIGIN 0.000 0.000 ;
  SIZE 2.300 BY 5.440 ;
  SYMMETRY X Y ;
  SITE sbl16t ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.126000 ;
    PORT
      LAYER li1 ;
        RECT 0.145 1.605 0.315 2.600 ;
        RECT 0.145 1.275 0.405 1.605 ;
    END
  END A
  PIN A_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.126000 ;
    PORT
      LAYER li1 ;
        RECT 1.985 1.605 2.155 2.600 ;
        RECT 1.895 1.275 2.155 1.605 ;
    END
  END A_N
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.213000 ;
    ANTENNADIFFAREA 0.521500 ;
    PORT
      LAYER li1 ;
        RECT 1.295 4.730 1.465 4.810 ;
        RECT 0.605 4.560 1.465 4.730 ;
        RECT 0.605 3.050 0.775 4.560 ;
        RECT 1.295 4.480 1.465 4.560 ;
        RECT 0.490 2.880 0.775 3.050 ;
        RECT 0.490 2.220 0.660 2.880 ;
        RECT 0.490 2.050 0.775 2.220 ;
        RECT 0.605 0.640 0.775 2.050 ;
    END
  END Y
  PIN Y_N
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.213000 ;
    ANTENNADIFFAREA 0.521500 ;
    PORT
      LAYER li1 ;
        RECT 0.835 2.635 1.005 2.715 ;
        RECT 1.525 2.635 1.695 3.930 ;
        RECT 0.835 2.465 1.695 2.635 ;
        RECT 0.835 2.385 1.005 2.465 ;
        RECT 1.525 0.640 1.695 2.465 ;
    END
  END Y_N
  PIN PC
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met2 ;
        RECT 0.000 4.270 2.300 4.570 ;
      LAYER met3 ;
        RECT -0.125 4.250 2.425 4.590 ;
    END
  END PC
  PIN PC_B
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER li1 ;
        RECT 1.065 2.900 1.235 4.250 ;
      LAYER met1 ;
        RECT 1.020 3.300 1.280 4.580 ;
      LAYER met2 ;
        RECT 0.000 3.590 2.300 3.890 ;
      LAYER met3 ;
        RECT -0.125 3.570 2.425 3.910 ;
    END
  END PC_B
  PIN VCC
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER li1 ;
        RECT 0.095 0.705 0.425 0.905 ;
        RECT 1.875 0.705 2.205 0.905 ;
      LAYER met1 ;
        RECT 0.130 0.660 0.390 1.180 ;
        RECT 1.910 0.660 2.170 1.180 ;
      LAYER met2 ;
        RECT 0.000 0.870 2.300 1.170 ;
      LAYER met3 ;
        RECT -0.125 0.850 2.425 1.190 ;
    END
  END VCC
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER li1 ;
        RECT 1.065 0.085 1.235 2.220 ;
        RECT 0.000 -0.085 2.300 0.085 ;
      LAYER met1 ;
        RECT 0.000 -0.240 2.300 0.240 ;
    END
  END VGND
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER li1 ;
        RECT 0.000 5.355 2.300 5.525 ;
      LAYER met1 ;
        RECT 0.000 5.200 2.300 5.680 ;
    END
  END VPWR
  OBS
      LAYER nwell ;
        RECT -0.190 2.720 2.490 5.630 ;
  END
END sbl_buf_x2_pcb
END LIBRARY

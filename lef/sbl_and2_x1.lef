# written by tech/lef.tcl from build/mag/sbl_and2_x1.mag
VERSION 5.7 ;
  DIVIDERCHAR "/" ;
  BUSBITCHARS "[]" ;
MACRO sbl_and2_x1
  CLASS CORE ;
  FOREIGN sbl_and2_x1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 3.220 BY 5.440 ;
  SYMMETRY X Y ;
  SITE sbl16t ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.126000 ;
    PORT
      LAYER li1 ;
        RECT 0.145 1.520 0.315 1.720 ;
        RECT 0.145 1.350 0.630 1.520 ;
    END
  END A
  PIN A_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.126000 ;
    PORT
      LAYER li1 ;
        RECT 1.065 1.350 1.590 1.520 ;
    END
  END A_N
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.126000 ;
    PORT
      LAYER li1 ;
        RECT 0.605 1.010 1.110 1.180 ;
    END
  END B
  PIN B_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.126000 ;
    PORT
      LAYER li1 ;
        RECT 1.985 1.180 2.155 1.720 ;
        RECT 1.750 1.010 2.155 1.180 ;
    END
  END B_N
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.213000 ;
    ANTENNADIFFAREA 0.605200 ;
    PORT
      LAYER li1 ;
        RECT 2.120 4.560 3.015 4.730 ;
        RECT 2.845 3.050 3.015 4.560 ;
        RECT 2.845 2.880 3.130 3.050 ;
        RECT 2.960 2.220 3.130 2.880 ;
        RECT 2.845 1.970 3.130 2.220 ;
        RECT 2.845 0.775 3.015 1.970 ;
        RECT 1.065 0.255 1.235 0.765 ;
        RECT 1.985 0.605 3.015 0.775 ;
        RECT 1.985 0.435 2.155 0.605 ;
      LAYER met1 ;
        RECT 1.005 0.485 2.215 0.715 ;
    END
  END Y
  PIN Y_N
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.213000 ;
    ANTENNADIFFAREA 0.500200 ;
    PORT
      LAYER li1 ;
        RECT 1.985 2.635 2.155 3.910 ;
        RECT 2.620 2.635 2.790 2.715 ;
        RECT 1.985 2.480 2.790 2.635 ;
        RECT 1.065 2.465 2.790 2.480 ;
        RECT 1.065 2.310 2.155 2.465 ;
        RECT 2.620 2.385 2.790 2.465 ;
        RECT 1.065 1.890 1.235 2.310 ;
        RECT 1.985 1.890 2.155 2.310 ;
    END
  END Y_N
  PIN PC
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER li1 ;
        RECT 2.415 2.885 2.585 3.910 ;
      LAYER met1 ;
        RECT 2.370 2.905 2.630 4.580 ;
      LAYER met2 ;
        RECT 0.000 4.270 3.220 4.570 ;
      LAYER met3 ;
        RECT -0.125 4.250 3.345 4.590 ;
    END
  END PC
  PIN PC_B
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met2 ;
        RECT 0.000 3.590 3.220 3.890 ;
      LAYER met3 ;
        RECT -0.125 3.570 3.345 3.910 ;
    END
  END PC_B
  PIN VCC
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER li1 ;
        RECT 1.445 1.970 1.775 2.140 ;
        RECT 0.175 0.435 0.345 0.765 ;
      LAYER met1 ;
        RECT 0.130 0.455 0.390 1.180 ;
        RECT 1.465 0.860 1.755 2.170 ;
      LAYER met2 ;
        RECT 0.000 0.870 3.220 1.170 ;
      LAYER met3 ;
        RECT -0.125 0.850 3.345 1.190 ;
    END
  END VCC
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER li1 ;
        RECT 0.175 1.890 0.345 2.220 ;
        RECT 2.335 1.970 2.665 2.140 ;
        RECT 1.445 0.515 1.775 0.685 ;
        RECT 1.525 0.085 1.695 0.515 ;
        RECT 0.000 -0.085 3.220 0.085 ;
      LAYER met1 ;
        RECT 0.115 2.310 2.615 2.500 ;
        RECT 0.115 1.940 0.405 2.310 ;
        RECT 2.385 0.240 2.615 2.310 ;
        RECT 0.000 -0.240 3.220 0.240 ;
    END
  END VGND
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER li1 ;
        RECT 0.000 5.355 3.220 5.525 ;
      LAYER met1 ;
        RECT 0.000 5.200 3.220 5.680 ;
    END
  END VPWR
  OBS
      LAYER nwell ;
        RECT -0.190 2.720 3.410 5.630 ;
  END
END sbl_and2_x1
END LIBRARY

# written by tech/lef.tcl from build/mag/sbl_xor2_x1.mag
VERSION 5.7 ;
  DIVIDERCHAR "/" ;
  BUSBITCHARS "[]" ;
MACRO sbl_xor2_x1
  CLASS CORE ;
  FOREIGN sbl_xor2_x1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 4.600 BY 5.440 ;
  SYMMETRY X Y ;
  SITE sbl16t ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.126000 ;
    PORT
      LAYER li1 ;
        RECT 1.525 2.770 1.695 3.400 ;
    END
  END A
  PIN A_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.126000 ;
    PORT
      LAYER li1 ;
        RECT 1.065 2.600 1.235 3.100 ;
        RECT 1.065 2.430 1.500 2.600 ;
    END
  END A_N
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.252000 ;
    PORT
      LAYER li1 ;
        RECT 1.985 2.600 2.155 3.100 ;
        RECT 1.985 2.430 2.360 2.600 ;
    END
  END B
  PIN B_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.252000 ;
    PORT
      LAYER li1 ;
        RECT 0.605 2.600 0.775 3.100 ;
        RECT 0.310 2.430 0.775 2.600 ;
    END
  END B_N
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.252000 ;
    ANTENNADIFFAREA 0.680400 ;
    PORT
      LAYER li1 ;
        RECT 4.010 4.730 4.180 4.810 ;
        RECT 3.365 4.560 4.180 4.730 ;
        RECT 3.365 2.945 3.535 4.560 ;
        RECT 4.010 4.480 4.180 4.560 ;
        RECT 3.160 2.770 3.535 2.945 ;
        RECT 3.160 2.195 3.330 2.770 ;
        RECT 0.605 1.355 0.775 2.195 ;
        RECT 3.160 2.025 3.535 2.195 ;
        RECT 3.365 1.355 3.535 2.025 ;
        RECT 0.605 1.185 3.535 1.355 ;
        RECT 2.325 0.345 2.495 1.185 ;
    END
  END Y
  PIN Y_N
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.252000 ;
    ANTENNADIFFAREA 0.680400 ;
    PORT
      LAYER li1 ;
        RECT 4.225 3.760 4.395 4.140 ;
        RECT 4.225 2.770 4.455 3.760 ;
        RECT 4.225 2.600 4.395 2.770 ;
        RECT 3.500 2.430 4.395 2.600 ;
        RECT 2.325 1.865 2.495 2.195 ;
        RECT 4.225 1.865 4.395 2.430 ;
        RECT 0.605 0.345 0.775 0.675 ;
      LAYER met1 ;
        RECT 0.575 2.330 4.455 2.560 ;
        RECT 0.575 0.625 0.805 2.330 ;
        RECT 2.295 1.885 2.525 2.330 ;
        RECT 0.545 0.395 0.835 0.625 ;
    END
  END Y_N
  PIN PC
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER li1 ;
        RECT 3.795 2.920 3.965 4.140 ;
      LAYER met1 ;
        RECT 3.750 2.940 4.010 4.580 ;
      LAYER met2 ;
        RECT 0.000 4.270 4.600 4.570 ;
      LAYER met3 ;
        RECT -0.125 4.250 4.725 4.590 ;
    END
  END PC
  PIN PC_B
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met2 ;
        RECT 0.000 3.590 4.600 3.890 ;
      LAYER met3 ;
        RECT -0.125 3.570 4.725 3.910 ;
    END
  END PC_B
  PIN VCC
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER li1 ;
        RECT 1.465 1.865 1.635 2.195 ;
      LAYER met1 ;
        RECT 1.405 1.915 1.695 2.145 ;
        RECT 1.420 0.860 1.680 1.915 ;
      LAYER met2 ;
        RECT 0.000 0.870 4.600 1.170 ;
      LAYER met3 ;
        RECT -0.125 0.850 4.725 1.190 ;
    END
  END VCC
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER li1 ;
        RECT 1.465 0.085 1.635 0.675 ;
        RECT 3.795 0.085 3.965 2.195 ;
        RECT 0.000 -0.085 4.600 0.085 ;
      LAYER met1 ;
        RECT 0.000 -0.240 4.600 0.240 ;
    END
  END VGND
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER li1 ;
        RECT 0.000 5.355 4.600 5.525 ;
      LAYER met1 ;
        RECT 0.000 5.200 4.600 5.680 ;
    END
  END VPWR
  OBS
      LAYER nwell ;
        RECT -0.190 2.720 4.790 5.630 ;
      LAYER li1 ;
        RECT 0.175 1.865 0.345 2.195 ;
        RECT 1.035 1.695 1.205 2.195 ;
        RECT 1.895 1.865 2.065 2.195 ;
        RECT 2.755 1.695 2.925 2.195 ;
        RECT 1.035 1.525 2.925 1.695 ;
        RECT 0.175 0.845 2.065 1.015 ;
        RECT 0.175 0.345 0.345 0.845 ;
        RECT 1.035 0.345 1.205 0.675 ;
        RECT 1.895 0.345 2.065 0.845 ;
        RECT 2.755 0.345 2.925 0.675 ;
      LAYER met1 ;
        RECT 0.130 1.870 0.390 2.190 ;
        RECT 1.850 1.870 2.110 2.190 ;
        RECT 0.975 0.395 2.985 0.625 ;
      LAYER met2 ;
        RECT 0.100 1.900 2.140 2.160 ;
  END
END sbl_xor2_x1
END LIBRARY

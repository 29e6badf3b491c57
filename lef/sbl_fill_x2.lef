# written by tech/lef.tcl from build/mag/sbl_fill_x2.mag
VERSION 5.7 ;
  DIVIDERCHAR "/" ;
  BUSBITCHARS "[]" ;
MACRO sbl_fill_x2
  CLASS CORE SPACER ;
  FOREIGN sbl_fill_x2 ;
  ORIGIN 0.000 0.000 ;
  SIZE 0.920 BY 5.440 ;
  SYMMETRY X Y ;
  SITE sbl16t ;
  PIN PC
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met2 ;
        RECT 0.000 4.270 0.920 4.570 ;
      LAYER met3 ;
        RECT -0.125 4.250 1.045 4.590 ;
    END
  END PC
  PIN PC_B
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met2 ;
        RECT 0.000 3.590 0.920 3.890 ;
      LAYER met3 ;
        RECT -0.125 3.570 1.045 3.910 ;
    END
  END PC_B
  PIN VCC
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met2 ;
        RECT 0.000 0.870 0.920 1.170 ;
      LAYER met3 ;
        RECT -0.125 0.850 1.045 1.190 ;
    END
  END VCC
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER li1 ;
        RECT 0.000 -0.085 0.920 0.085 ;
      LAYER met1 ;
        RECT 0.000 -0.240 0.920 0.240 ;
    END
  END VGND
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER li1 ;
        RECT 0.000 5.355 0.920 5.525 ;
      LAYER met1 ;
        RECT 0.000 5.200 0.920 5.680 ;
    END
  END VPWR
  OBS
      LAYER nwell ;
        RECT -0.190 2.720 1.110 5.630 ;
  END
END sbl_fill_x2
END LIBRARY

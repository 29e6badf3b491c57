# written by tech/lef.tcl from build/mag/sbl_fill_x8.mag
VERSION 5.7 ;
  DIVIDERCHAR "/" ;
  BUSBITCHARS "[]" ;
MACRO sbl_fill_x8
  CLASS CORE SPACER ;
  FOREIGN sbl_fill_x8 ;
  ORIGIN 0.000 0.000 ;
  SIZE 3.680 BY 5.440 ;
  SYMMETRY X Y ;
  SITE sbl16t ;
  PIN PC
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met2 ;
        RECT 0.000 4.270 3.680 4.570 ;
      LAYER met3 ;
        RECT -0.125 4.250 3.805 4.590 ;
    END
  END PC
  PIN PC_B
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met2 ;
        RECT 0.000 3.590 3.680 3.890 ;
      LAYER met3 ;
        RECT -0.125 3.570 3.805 3.910 ;
    END
  END PC_B
  PIN VCC
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met2 ;
        RECT 0.000 0.870 3.680 1.170 ;
      LAYER met3 ;
        RECT -0.125 0.850 3.805 1.190 ;
    END
  END VCC
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER li1 ;
        RECT 0.000 -0.085 3.680 0.085 ;
      LAYER met1 ;
        RECT 0.000 -0.240 3.680 0.240 ;
    END
  END VGND
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER li1 ;
        RECT 0.000 5.355 3.680 5.525 ;
      LAYER met1 ;
        RECT 0.000 5.200 3.680 5.680 ;
    END
  END VPWR
  OBS
      LAYER nwell ;
        RECT -0.190 2.720 3.870 5.630 ;
  END
END sbl_fill_x8
END LIBRARY

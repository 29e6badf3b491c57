VERSION 5.7 ;
MACRO sbl_and2_x1
  CLASS CORE ;
  ORIGIN 0.000 0.000 ;
  SIZE 2.760 BY 5.440 ;
  SITE sbl16t ;
END sbl_and2_x1
MACRO sbl_garbled
  CLASS CORE ;
  SIZE 2.760 BY 5.44O ;
END sbl_garbled
MACRO sbl_open
  SIZE 1.000 BY 5.440 ;
MACRO sbl_and2_x1_pcb
  SIZE 9.000 BY 5.440 ;
END sbl_and2_x1_pcb
END LIBRARY

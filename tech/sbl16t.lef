VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

SITE sbl16t
  CLASS CORE ;
  SYMMETRY Y ;
  SIZE 0.46 BY 5.44 ;
END sbl16t

END LIBRARY

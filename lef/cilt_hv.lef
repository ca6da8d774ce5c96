VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

SITE cilt_hv
  CLASS CORE ;
  SYMMETRY X Y ;
  SIZE 0.48 BY 5.88 ;
END cilt_hv

END LIBRARY

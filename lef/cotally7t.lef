VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

SITE cotally7t
  CLASS CORE ;
  SYMMETRY Y ;
  SIZE 0.480 BY 2.940 ;
END cotally7t

END LIBRARY

VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO cot_fill_1
  CLASS CORE SPACER ;
  ORIGIN 0 0 ;
  FOREIGN cot_fill_1 0 0 ;
  SIZE 0.480 BY 2.940 ;
  SYMMETRY X Y ;
  SITE cotally7t ;
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 2.790 0.480 3.090 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.150 0.480 0.150 ;
    END
  END VSS
END cot_fill_1

END LIBRARY

VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO cot_tap
  CLASS CORE WELLTAP ;
  ORIGIN 0 0 ;
  FOREIGN cot_tap 0 0 ;
  SIZE 1.440 BY 2.940 ;
  SYMMETRY X Y ;
  SITE cotally7t ;
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.590 2.040 0.850 2.790 ;
        RECT 0.000 2.790 1.440 3.090 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.150 1.440 0.150 ;
        RECT 0.250 0.150 1.190 0.480 ;
    END
  END VSS
END cot_tap

END LIBRARY

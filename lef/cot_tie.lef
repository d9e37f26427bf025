VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO cot_tie
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN cot_tie 0 0 ;
  SIZE 1.440 BY 2.940 ;
  SYMMETRY X Y ;
  SITE cotally7t ;
  PIN HI
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.710 0.850 0.970 1.010 ;
        RECT 0.760 1.010 0.920 2.275 ;
        RECT 0.615 1.755 0.760 2.045 ;
        RECT 0.685 2.275 0.995 2.570 ;
    END
  END HI
  PIN LO
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.175 0.370 0.485 0.665 ;
        RECT 0.250 0.665 0.410 1.315 ;
        RECT 0.095 1.315 0.385 1.525 ;
        RECT 0.385 1.315 0.410 1.500 ;
        RECT 0.410 1.340 0.460 1.500 ;
    END
  END LO
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.175 2.275 0.485 2.570 ;
        RECT 0.250 2.570 0.410 2.790 ;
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
        RECT 0.760 0.150 0.920 0.370 ;
        RECT 0.685 0.370 0.995 0.665 ;
    END
  END VSS
END cot_tie

END LIBRARY

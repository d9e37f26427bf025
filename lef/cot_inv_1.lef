VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO cot_inv_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN cot_inv_1 0 0 ;
  SIZE 1.440 BY 2.940 ;
  SYMMETRY X Y ;
  SITE cotally7t ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.095 1.195 0.385 1.405 ;
        RECT 0.090 1.220 0.095 1.380 ;
        RECT 0.385 1.220 0.570 1.380 ;
    END
  END A
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.760 0.330 0.920 2.610 ;
        RECT 0.615 1.705 0.760 1.995 ;
    END
  END Y
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.250 1.670 0.410 2.790 ;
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
        RECT 0.250 0.150 0.410 0.930 ;
    END
  END VSS
END cot_inv_1

END LIBRARY

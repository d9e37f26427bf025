VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO cot_buf_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN cot_buf_1 0 0 ;
  SIZE 2.400 BY 2.940 ;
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
        RECT 1.780 0.330 1.940 2.610 ;
        RECT 1.940 1.195 2.305 1.405 ;
    END
  END Y
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 1.270 1.670 1.430 2.790 ;
        RECT 0.175 2.275 0.485 2.570 ;
        RECT 0.250 2.570 0.410 2.790 ;
        RECT 0.000 2.790 2.400 3.090 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.150 2.400 0.150 ;
        RECT 0.250 0.150 0.410 0.370 ;
        RECT 1.270 0.150 1.430 0.930 ;
        RECT 0.175 0.370 0.485 0.665 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.685 0.370 0.995 0.665 ;
      RECT 0.760 0.665 0.920 2.275 ;
      RECT 0.920 1.220 1.480 1.380 ;
      RECT 0.685 2.275 0.995 2.570 ;
  END
END cot_buf_1

END LIBRARY

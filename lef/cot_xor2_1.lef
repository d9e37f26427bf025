VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO cot_xor2_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN cot_xor2_1 0 0 ;
  SIZE 8.640 BY 2.940 ;
  SYMMETRY X Y ;
  SITE cotally7t ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.055 1.215 1.345 1.425 ;
        RECT 0.965 1.240 1.055 1.400 ;
        RECT 1.345 1.240 2.245 1.400 ;
    END
  END A
  PIN A_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.575 0.845 0.865 1.055 ;
        RECT 0.455 0.870 0.575 1.030 ;
        RECT 0.865 0.870 1.735 1.030 ;
    END
  END A_N
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 2.495 1.215 2.785 1.425 ;
        RECT 2.785 1.240 3.265 1.400 ;
    END
  END B
  PIN B_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 3.455 0.845 3.745 1.055 ;
        RECT 3.745 0.870 4.795 1.030 ;
    END
  END B_N
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 5.275 0.370 5.585 0.665 ;
        RECT 5.350 0.665 5.510 0.845 ;
        RECT 5.350 0.845 5.665 1.030 ;
        RECT 5.375 1.030 5.665 1.055 ;
        RECT 5.275 2.275 5.585 2.570 ;
    END
  END Y
  PIN Y_N
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 7.825 0.370 8.135 0.665 ;
        RECT 7.900 0.665 8.060 2.275 ;
        RECT 7.815 1.175 7.900 1.465 ;
        RECT 7.825 2.275 8.135 2.570 ;
    END
  END Y_N
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 5.785 2.275 6.095 2.570 ;
        RECT 7.315 2.275 7.625 2.570 ;
        RECT 5.860 2.570 6.020 2.790 ;
        RECT 7.390 2.570 7.550 2.790 ;
        RECT 1.205 2.630 1.495 2.790 ;
        RECT 0.000 2.790 8.640 3.090 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.150 8.640 0.150 ;
        RECT 0.250 0.150 0.410 0.370 ;
        RECT 2.290 0.150 2.450 0.370 ;
        RECT 5.860 0.150 6.020 0.370 ;
        RECT 7.390 0.150 7.550 0.370 ;
        RECT 0.175 0.370 0.485 0.665 ;
        RECT 2.215 0.370 2.525 0.665 ;
        RECT 5.785 0.370 6.095 0.665 ;
        RECT 7.315 0.370 7.625 0.665 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.685 0.370 0.995 0.665 ;
      RECT 1.195 0.370 1.505 0.665 ;
      RECT 1.705 0.370 2.015 0.665 ;
      RECT 2.725 0.370 3.035 0.665 ;
      RECT 3.235 0.370 3.545 0.665 ;
      RECT 3.745 0.370 4.055 0.665 ;
      RECT 4.255 0.370 4.565 0.665 ;
      RECT 4.765 0.370 5.075 0.665 ;
      RECT 4.265 1.215 4.555 1.240 ;
      RECT 6.815 1.215 7.105 1.425 ;
      RECT 4.265 1.240 6.815 1.400 ;
      RECT 4.265 1.400 4.555 1.425 ;
      RECT 3.245 1.595 3.535 1.780 ;
      RECT 3.535 1.620 7.345 1.780 ;
      RECT 3.245 1.780 3.535 1.805 ;
      RECT 6.370 1.780 6.530 2.275 ;
      RECT 0.695 1.995 0.985 2.020 ;
      RECT 3.755 1.995 4.045 2.205 ;
      RECT 0.695 2.020 3.755 2.180 ;
      RECT 0.695 2.180 0.985 2.205 ;
      RECT 6.295 2.275 6.605 2.570 ;
      RECT 6.805 2.275 7.115 2.570 ;
      RECT 1.715 2.375 2.005 2.400 ;
      RECT 2.735 2.375 3.025 2.400 ;
      RECT 4.775 2.375 5.065 2.585 ;
      RECT 1.715 2.400 4.775 2.560 ;
      RECT 1.715 2.560 2.005 2.585 ;
      RECT 2.735 2.560 3.025 2.585 ;
    LAYER Metal2 ;
      RECT 0.740 0.375 0.940 2.000 ;
      RECT 1.250 0.375 1.450 2.635 ;
      RECT 1.760 0.375 1.960 2.380 ;
      RECT 2.780 0.375 2.980 2.380 ;
      RECT 3.290 0.375 3.490 1.600 ;
      RECT 3.800 0.375 4.000 2.000 ;
      RECT 4.310 0.375 4.510 1.220 ;
      RECT 4.820 0.375 5.020 2.380 ;
      RECT 5.330 0.375 5.530 2.565 ;
      RECT 4.265 1.220 4.555 1.420 ;
      RECT 6.815 1.220 7.105 1.420 ;
      RECT 6.860 1.420 7.060 2.565 ;
      RECT 3.245 1.600 3.535 1.800 ;
      RECT 0.695 2.000 0.985 2.200 ;
      RECT 3.755 2.000 4.045 2.200 ;
      RECT 1.715 2.380 2.005 2.580 ;
      RECT 2.735 2.380 3.025 2.580 ;
      RECT 4.775 2.380 5.065 2.580 ;
      RECT 1.205 2.635 1.495 2.835 ;
  END
END cot_xor2_1

END LIBRARY

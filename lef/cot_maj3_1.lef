VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO cot_maj3_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN cot_maj3_1 0 0 ;
  SIZE 12.960 BY 2.940 ;
  SYMMETRY X Y ;
  SITE cotally7t ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.055 1.215 1.345 1.425 ;
        RECT 0.915 1.240 1.055 1.400 ;
        RECT 1.345 1.240 1.395 1.400 ;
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
        RECT 5.855 1.215 6.145 1.425 ;
        RECT 5.850 1.240 5.855 1.400 ;
        RECT 6.145 1.240 6.330 1.400 ;
    END
  END B
  PIN B_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 2.495 0.845 2.785 1.055 ;
        RECT 2.785 0.870 5.815 1.030 ;
    END
  END B_N
  PIN C
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 8.255 1.215 8.545 1.425 ;
        RECT 8.085 1.240 8.255 1.400 ;
        RECT 8.545 1.240 8.565 1.400 ;
    END
  END C
  PIN C_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 7.775 0.845 8.065 1.055 ;
        RECT 7.595 0.870 7.775 1.030 ;
        RECT 8.065 0.870 9.385 1.030 ;
    END
  END C_N
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 9.865 0.370 10.175 0.665 ;
        RECT 9.940 0.665 9.985 1.055 ;
        RECT 9.985 0.665 10.100 1.030 ;
        RECT 9.695 0.845 9.940 1.055 ;
        RECT 9.865 2.275 10.175 2.570 ;
    END
  END Y
  PIN Y_N
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 12.415 0.370 12.725 0.665 ;
        RECT 12.490 0.665 12.650 2.275 ;
        RECT 12.650 1.175 12.825 1.465 ;
        RECT 12.415 2.275 12.725 2.570 ;
    END
  END Y_N
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 10.375 2.275 10.685 2.570 ;
        RECT 11.905 2.275 12.215 2.570 ;
        RECT 10.450 2.570 10.610 2.790 ;
        RECT 11.980 2.570 12.140 2.790 ;
        RECT 1.205 2.630 1.495 2.790 ;
        RECT 4.265 2.630 4.555 2.790 ;
        RECT 0.000 2.790 12.960 3.090 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.150 12.960 0.150 ;
        RECT 0.250 0.150 0.410 0.370 ;
        RECT 2.290 0.150 2.450 0.370 ;
        RECT 6.370 0.150 6.530 0.370 ;
        RECT 10.450 0.150 10.610 0.370 ;
        RECT 11.980 0.150 12.140 0.370 ;
        RECT 0.175 0.370 0.485 0.665 ;
        RECT 2.215 0.370 2.525 0.665 ;
        RECT 6.295 0.370 6.605 0.665 ;
        RECT 10.375 0.370 10.685 0.665 ;
        RECT 11.905 0.370 12.215 0.665 ;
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
      RECT 5.275 0.370 5.585 0.665 ;
      RECT 5.785 0.370 6.095 0.665 ;
      RECT 6.805 0.370 7.115 0.665 ;
      RECT 7.315 0.370 7.625 0.665 ;
      RECT 7.825 0.370 8.135 0.665 ;
      RECT 8.335 0.370 8.645 0.665 ;
      RECT 8.845 0.370 9.155 0.665 ;
      RECT 9.355 0.370 9.665 0.665 ;
      RECT 1.715 1.215 2.005 1.240 ;
      RECT 5.285 1.215 5.575 1.425 ;
      RECT 8.855 1.215 9.145 1.240 ;
      RECT 11.405 1.215 11.695 1.425 ;
      RECT 1.715 1.240 5.285 1.400 ;
      RECT 8.855 1.240 11.405 1.400 ;
      RECT 1.715 1.400 2.005 1.425 ;
      RECT 8.855 1.400 9.145 1.425 ;
      RECT 0.695 1.595 0.985 1.620 ;
      RECT 3.245 1.595 3.535 1.805 ;
      RECT 3.755 1.595 4.045 1.620 ;
      RECT 6.815 1.595 7.105 1.805 ;
      RECT 7.325 1.595 7.615 1.780 ;
      RECT 0.695 1.620 3.245 1.780 ;
      RECT 3.755 1.620 6.815 1.780 ;
      RECT 7.615 1.620 11.935 1.780 ;
      RECT 0.695 1.780 0.985 1.805 ;
      RECT 3.755 1.780 4.045 1.805 ;
      RECT 7.325 1.780 7.615 1.805 ;
      RECT 10.960 1.780 11.120 2.275 ;
      RECT 2.735 1.995 3.025 2.020 ;
      RECT 7.835 1.995 8.125 2.205 ;
      RECT 2.735 2.020 7.835 2.180 ;
      RECT 2.735 2.180 3.025 2.205 ;
      RECT 10.885 2.275 11.195 2.570 ;
      RECT 11.395 2.275 11.705 2.570 ;
      RECT 4.775 2.375 5.065 2.400 ;
      RECT 9.365 2.375 9.655 2.585 ;
      RECT 4.775 2.400 9.365 2.560 ;
      RECT 4.775 2.560 5.065 2.585 ;
    LAYER Metal2 ;
      RECT 0.740 0.375 0.940 1.600 ;
      RECT 1.250 0.375 1.450 2.635 ;
      RECT 1.760 0.375 1.960 1.220 ;
      RECT 2.780 0.375 2.980 2.000 ;
      RECT 3.290 0.375 3.490 1.600 ;
      RECT 3.800 0.375 4.000 1.600 ;
      RECT 4.310 0.375 4.510 2.635 ;
      RECT 4.820 0.375 5.020 2.380 ;
      RECT 5.330 0.375 5.530 1.220 ;
      RECT 5.840 0.375 6.040 2.635 ;
      RECT 6.860 0.375 7.060 1.600 ;
      RECT 7.370 0.375 7.570 1.600 ;
      RECT 7.880 0.375 8.080 2.000 ;
      RECT 8.390 0.375 8.590 2.835 ;
      RECT 8.900 0.375 9.100 1.220 ;
      RECT 9.410 0.375 9.610 2.380 ;
      RECT 9.920 0.375 10.120 2.565 ;
      RECT 1.715 1.220 2.005 1.420 ;
      RECT 5.285 1.220 5.575 1.420 ;
      RECT 8.855 1.220 9.145 1.420 ;
      RECT 11.405 1.220 11.695 1.420 ;
      RECT 11.450 1.420 11.650 2.565 ;
      RECT 0.695 1.600 0.985 1.800 ;
      RECT 3.245 1.600 3.535 1.800 ;
      RECT 3.755 1.600 4.045 1.800 ;
      RECT 6.815 1.600 7.105 1.800 ;
      RECT 7.325 1.600 7.615 1.800 ;
      RECT 2.735 2.000 3.025 2.200 ;
      RECT 7.835 2.000 8.125 2.200 ;
      RECT 4.775 2.380 5.065 2.580 ;
      RECT 9.365 2.380 9.655 2.580 ;
      RECT 1.205 2.635 1.495 2.835 ;
      RECT 4.265 2.635 4.555 2.835 ;
      RECT 5.840 2.635 8.390 2.835 ;
  END
END cot_maj3_1

END LIBRARY

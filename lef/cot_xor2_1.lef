VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO cot_xor2_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN cot_xor2_1 0 0 ;
  SIZE 10.080 BY 2.940 ;
  SYMMETRY X Y ;
  SITE cotally7t ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 2.495 1.115 2.785 1.325 ;
        RECT 1.985 1.140 2.495 1.300 ;
    END
  END A
  PIN A_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.095 1.115 0.455 1.325 ;
        RECT 0.455 1.140 1.735 1.300 ;
    END
  END A_N
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 6.325 1.115 6.625 1.325 ;
        RECT 6.065 1.140 6.325 1.300 ;
    END
  END B
  PIN B_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 2.975 1.115 3.265 1.325 ;
        RECT 3.265 1.140 5.815 1.300 ;
    END
  END B_N
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 6.805 0.370 7.115 0.665 ;
        RECT 6.880 0.665 7.040 0.870 ;
        RECT 7.295 0.845 7.585 1.055 ;
        RECT 6.880 0.870 7.295 1.030 ;
        RECT 6.880 2.010 7.040 2.205 ;
        RECT 6.815 2.205 7.105 2.415 ;
        RECT 6.880 2.415 7.040 2.610 ;
    END
  END Y
  PIN Y_N
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 9.355 0.370 9.665 0.665 ;
        RECT 9.430 0.665 9.590 2.610 ;
        RECT 9.255 1.175 9.430 1.465 ;
    END
  END Y_N
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 7.315 2.275 7.625 2.570 ;
        RECT 8.845 2.275 9.155 2.570 ;
        RECT 7.390 2.570 7.550 2.790 ;
        RECT 8.920 2.570 9.080 2.790 ;
        RECT 1.205 2.630 1.495 2.790 ;
        RECT 0.000 2.790 10.080 3.090 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.150 10.080 0.150 ;
        RECT 0.250 0.150 0.410 0.930 ;
        RECT 2.290 0.150 2.450 0.930 ;
        RECT 7.390 0.150 7.550 0.370 ;
        RECT 8.920 0.150 9.080 0.370 ;
        RECT 7.315 0.370 7.625 0.665 ;
        RECT 8.845 0.370 9.155 0.665 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.760 0.330 0.920 0.525 ;
      RECT 1.270 0.330 1.430 0.525 ;
      RECT 1.780 0.330 1.940 0.525 ;
      RECT 3.820 0.330 3.980 0.525 ;
      RECT 4.330 0.330 4.490 0.525 ;
      RECT 4.840 0.330 5.000 0.525 ;
      RECT 5.350 0.330 5.510 0.525 ;
      RECT 5.860 0.330 6.020 0.525 ;
      RECT 0.695 0.525 0.985 0.735 ;
      RECT 1.205 0.525 1.495 0.735 ;
      RECT 1.715 0.525 2.005 0.735 ;
      RECT 3.755 0.525 4.045 0.735 ;
      RECT 4.265 0.525 4.555 0.735 ;
      RECT 4.775 0.525 5.065 0.735 ;
      RECT 5.285 0.525 5.575 0.735 ;
      RECT 5.795 0.525 6.085 0.735 ;
      RECT 0.760 0.735 0.920 0.930 ;
      RECT 1.270 0.735 1.430 0.930 ;
      RECT 1.780 0.735 1.940 0.930 ;
      RECT 3.820 0.735 3.980 0.930 ;
      RECT 4.330 0.735 4.490 0.930 ;
      RECT 4.840 0.735 5.000 0.930 ;
      RECT 5.350 0.735 5.510 0.930 ;
      RECT 5.860 0.735 6.020 0.930 ;
      RECT 8.345 1.215 8.635 1.425 ;
      RECT 7.085 1.240 8.345 1.400 ;
      RECT 4.265 1.595 4.555 1.780 ;
      RECT 4.555 1.620 8.875 1.780 ;
      RECT 4.265 1.780 4.555 1.805 ;
      RECT 7.900 1.780 8.060 2.275 ;
      RECT 0.695 1.995 0.985 2.020 ;
      RECT 4.775 1.995 5.065 2.205 ;
      RECT 0.695 2.020 4.775 2.180 ;
      RECT 0.695 2.180 0.985 2.205 ;
      RECT 7.825 2.275 8.135 2.570 ;
      RECT 8.335 2.275 8.645 2.570 ;
      RECT 1.715 2.375 2.005 2.400 ;
      RECT 3.755 2.375 4.045 2.400 ;
      RECT 5.795 2.375 6.085 2.585 ;
      RECT 1.715 2.400 5.795 2.560 ;
      RECT 1.715 2.560 2.005 2.585 ;
      RECT 3.755 2.560 4.045 2.585 ;
    LAYER Metal2 ;
      RECT 6.860 0.375 7.060 2.455 ;
      RECT 0.740 0.485 0.940 2.000 ;
      RECT 1.250 0.485 1.450 2.635 ;
      RECT 1.760 0.485 1.960 2.380 ;
      RECT 3.800 0.485 4.000 2.380 ;
      RECT 4.310 0.485 4.510 1.600 ;
      RECT 4.820 0.485 5.020 2.000 ;
      RECT 5.330 0.485 5.530 2.000 ;
      RECT 5.840 0.485 6.040 2.380 ;
      RECT 8.345 1.220 8.635 1.420 ;
      RECT 8.390 1.420 8.590 2.000 ;
      RECT 4.265 1.600 4.555 1.800 ;
      RECT 0.695 2.000 0.985 2.200 ;
      RECT 4.775 2.000 5.065 2.200 ;
      RECT 5.285 2.000 5.575 2.200 ;
      RECT 8.345 2.000 8.635 2.200 ;
      RECT 8.390 2.200 8.590 2.565 ;
      RECT 1.715 2.380 2.005 2.580 ;
      RECT 3.755 2.380 4.045 2.580 ;
      RECT 5.795 2.380 6.085 2.580 ;
      RECT 1.205 2.635 1.495 2.835 ;
    LAYER Metal3 ;
      RECT 5.285 2.000 8.635 2.200 ;
  END
END cot_xor2_1

END LIBRARY

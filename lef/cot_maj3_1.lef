VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO cot_maj3_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN cot_maj3_1 0 0 ;
  SIZE 15.840 BY 2.940 ;
  SYMMETRY X Y ;
  SITE cotally7t ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 2.495 0.845 2.785 1.055 ;
        RECT 1.985 0.870 2.495 1.030 ;
    END
  END A
  PIN A_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.095 0.845 0.455 1.055 ;
        RECT 0.455 0.870 1.735 1.030 ;
    END
  END A_N
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 7.295 0.845 7.585 1.055 ;
        RECT 7.085 0.870 7.295 1.030 ;
    END
  END B
  PIN B_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 2.975 0.845 3.265 1.055 ;
        RECT 3.265 0.870 6.835 1.030 ;
    END
  END B_N
  PIN C
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 11.615 0.845 11.905 1.055 ;
        RECT 11.165 0.870 11.615 1.030 ;
    END
  END C
  PIN C_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 7.775 0.845 8.065 1.055 ;
        RECT 8.065 0.870 10.915 1.030 ;
    END
  END C_N
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 12.415 0.370 12.725 0.665 ;
        RECT 12.490 0.665 12.650 0.870 ;
        RECT 13.055 0.845 13.345 1.055 ;
        RECT 12.490 0.870 13.055 1.030 ;
        RECT 12.415 2.275 12.725 2.570 ;
    END
  END Y
  PIN Y_N
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 14.965 0.370 15.275 0.665 ;
        RECT 15.040 0.665 15.200 1.175 ;
        RECT 15.015 1.175 15.225 1.465 ;
        RECT 15.040 1.465 15.200 2.275 ;
        RECT 14.965 2.275 15.275 2.570 ;
    END
  END Y_N
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 12.925 2.275 13.235 2.570 ;
        RECT 14.455 2.275 14.765 2.570 ;
        RECT 13.000 2.570 13.160 2.790 ;
        RECT 14.530 2.570 14.690 2.790 ;
        RECT 1.205 2.630 1.495 2.790 ;
        RECT 5.285 2.630 5.575 2.790 ;
        RECT 0.000 2.790 15.840 3.090 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.150 15.840 0.150 ;
        RECT 0.250 0.150 0.410 0.370 ;
        RECT 2.290 0.150 2.450 0.370 ;
        RECT 3.310 0.150 3.470 0.370 ;
        RECT 7.390 0.150 7.550 0.370 ;
        RECT 13.000 0.150 13.160 0.370 ;
        RECT 14.530 0.150 14.690 0.370 ;
        RECT 0.175 0.370 0.485 0.665 ;
        RECT 2.215 0.370 2.525 0.665 ;
        RECT 3.235 0.370 3.545 0.665 ;
        RECT 7.315 0.370 7.625 0.665 ;
        RECT 12.925 0.370 13.235 0.665 ;
        RECT 14.455 0.370 14.765 0.665 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.685 0.370 0.995 0.665 ;
      RECT 1.195 0.370 1.505 0.665 ;
      RECT 1.705 0.370 2.015 0.665 ;
      RECT 3.745 0.370 4.055 0.665 ;
      RECT 4.255 0.370 4.565 0.665 ;
      RECT 4.765 0.370 5.075 0.665 ;
      RECT 5.275 0.370 5.585 0.665 ;
      RECT 5.785 0.370 6.095 0.665 ;
      RECT 6.295 0.370 6.605 0.665 ;
      RECT 6.805 0.370 7.115 0.665 ;
      RECT 8.335 0.370 8.645 0.665 ;
      RECT 8.845 0.370 9.155 0.665 ;
      RECT 9.355 0.370 9.665 0.665 ;
      RECT 9.865 0.370 10.175 0.665 ;
      RECT 10.375 0.370 10.685 0.665 ;
      RECT 10.885 0.370 11.195 0.665 ;
      RECT 1.715 1.215 2.005 1.240 ;
      RECT 6.305 1.215 6.595 1.425 ;
      RECT 10.385 1.215 10.675 1.240 ;
      RECT 13.955 1.215 14.245 1.425 ;
      RECT 1.715 1.240 6.305 1.400 ;
      RECT 10.385 1.240 13.955 1.400 ;
      RECT 1.715 1.400 2.005 1.425 ;
      RECT 10.385 1.400 10.675 1.425 ;
      RECT 0.695 1.595 0.985 1.620 ;
      RECT 4.265 1.595 4.555 1.805 ;
      RECT 4.775 1.595 5.065 1.620 ;
      RECT 8.345 1.595 8.635 1.805 ;
      RECT 8.855 1.595 9.145 1.780 ;
      RECT 0.695 1.620 4.265 1.780 ;
      RECT 4.775 1.620 8.345 1.780 ;
      RECT 9.145 1.620 14.485 1.780 ;
      RECT 0.695 1.780 0.985 1.805 ;
      RECT 4.775 1.780 5.065 1.805 ;
      RECT 8.855 1.780 9.145 1.805 ;
      RECT 13.510 1.780 13.670 2.275 ;
      RECT 3.755 1.995 4.045 2.020 ;
      RECT 9.365 1.995 9.655 2.205 ;
      RECT 3.755 2.020 9.365 2.180 ;
      RECT 3.755 2.180 4.045 2.205 ;
      RECT 13.435 2.275 13.745 2.570 ;
      RECT 13.945 2.275 14.255 2.570 ;
      RECT 5.795 2.375 6.085 2.400 ;
      RECT 10.895 2.375 11.185 2.585 ;
      RECT 5.795 2.400 10.895 2.560 ;
      RECT 5.795 2.560 6.085 2.585 ;
    LAYER Metal2 ;
      RECT 0.740 0.375 0.940 1.600 ;
      RECT 1.250 0.375 1.450 2.635 ;
      RECT 1.760 0.375 1.960 1.220 ;
      RECT 3.800 0.375 4.000 2.000 ;
      RECT 4.310 0.375 4.510 1.600 ;
      RECT 4.820 0.375 5.020 1.600 ;
      RECT 5.330 0.375 5.530 2.635 ;
      RECT 5.840 0.375 6.040 2.380 ;
      RECT 6.350 0.375 6.550 1.220 ;
      RECT 6.860 0.375 7.060 2.635 ;
      RECT 8.390 0.375 8.590 1.600 ;
      RECT 8.900 0.375 9.100 1.600 ;
      RECT 9.410 0.375 9.610 2.000 ;
      RECT 9.920 0.375 10.120 2.835 ;
      RECT 10.430 0.375 10.630 1.220 ;
      RECT 10.940 0.375 11.140 2.380 ;
      RECT 12.470 0.375 12.670 2.565 ;
      RECT 1.715 1.220 2.005 1.420 ;
      RECT 6.305 1.220 6.595 1.420 ;
      RECT 10.385 1.220 10.675 1.420 ;
      RECT 13.955 1.220 14.245 1.420 ;
      RECT 14.000 1.420 14.200 2.565 ;
      RECT 0.695 1.600 0.985 1.800 ;
      RECT 4.265 1.600 4.555 1.800 ;
      RECT 4.775 1.600 5.065 1.800 ;
      RECT 8.345 1.600 8.635 1.800 ;
      RECT 8.855 1.600 9.145 1.800 ;
      RECT 3.755 2.000 4.045 2.200 ;
      RECT 9.365 2.000 9.655 2.200 ;
      RECT 5.795 2.380 6.085 2.580 ;
      RECT 10.895 2.380 11.185 2.580 ;
      RECT 1.205 2.635 1.495 2.835 ;
      RECT 5.285 2.635 5.575 2.835 ;
      RECT 6.860 2.635 9.920 2.835 ;
  END
END cot_maj3_1

END LIBRARY

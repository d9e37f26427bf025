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
        RECT 7.295 1.115 7.585 1.325 ;
        RECT 7.085 1.140 7.295 1.300 ;
    END
  END B
  PIN B_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 2.975 1.115 3.265 1.325 ;
        RECT 3.265 1.140 6.835 1.300 ;
    END
  END B_N
  PIN C
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 11.615 1.115 11.905 1.325 ;
        RECT 11.165 1.140 11.615 1.300 ;
    END
  END C
  PIN C_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 7.775 1.115 8.065 1.325 ;
        RECT 8.065 1.140 10.915 1.300 ;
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
        RECT 12.490 2.010 12.650 2.205 ;
        RECT 12.425 2.205 12.715 2.415 ;
        RECT 12.490 2.415 12.650 2.610 ;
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
        RECT 15.040 1.465 15.200 2.610 ;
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
        RECT 0.250 0.150 0.410 0.930 ;
        RECT 2.290 0.150 2.450 0.930 ;
        RECT 3.310 0.150 3.470 0.930 ;
        RECT 7.390 0.150 7.550 0.930 ;
        RECT 13.000 0.150 13.160 0.370 ;
        RECT 14.530 0.150 14.690 0.370 ;
        RECT 12.925 0.370 13.235 0.665 ;
        RECT 14.455 0.370 14.765 0.665 ;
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
      RECT 6.370 0.330 6.530 0.525 ;
      RECT 6.880 0.330 7.040 0.525 ;
      RECT 8.410 0.330 8.570 0.525 ;
      RECT 8.920 0.330 9.080 0.525 ;
      RECT 9.430 0.330 9.590 0.525 ;
      RECT 9.940 0.330 10.100 0.525 ;
      RECT 10.450 0.330 10.610 0.525 ;
      RECT 10.960 0.330 11.120 0.525 ;
      RECT 0.695 0.525 0.985 0.735 ;
      RECT 1.205 0.525 1.495 0.735 ;
      RECT 1.715 0.525 2.005 0.735 ;
      RECT 3.755 0.525 4.045 0.735 ;
      RECT 4.265 0.525 4.555 0.735 ;
      RECT 4.775 0.525 5.065 0.735 ;
      RECT 5.285 0.525 5.575 0.735 ;
      RECT 5.795 0.525 6.085 0.735 ;
      RECT 6.305 0.525 6.595 0.735 ;
      RECT 6.815 0.525 7.105 0.735 ;
      RECT 8.345 0.525 8.635 0.735 ;
      RECT 8.855 0.525 9.145 0.735 ;
      RECT 9.365 0.525 9.655 0.735 ;
      RECT 9.875 0.525 10.165 0.735 ;
      RECT 10.385 0.525 10.675 0.735 ;
      RECT 10.895 0.525 11.185 0.735 ;
      RECT 0.760 0.735 0.920 0.930 ;
      RECT 1.270 0.735 1.430 0.930 ;
      RECT 1.780 0.735 1.940 0.930 ;
      RECT 3.820 0.735 3.980 0.930 ;
      RECT 4.330 0.735 4.490 0.930 ;
      RECT 4.840 0.735 5.000 0.930 ;
      RECT 5.350 0.735 5.510 0.930 ;
      RECT 5.860 0.735 6.020 0.930 ;
      RECT 6.370 0.735 6.530 0.930 ;
      RECT 6.880 0.735 7.040 0.930 ;
      RECT 8.410 0.735 8.570 0.930 ;
      RECT 8.920 0.735 9.080 0.930 ;
      RECT 9.430 0.735 9.590 0.930 ;
      RECT 9.940 0.735 10.100 0.930 ;
      RECT 10.450 0.735 10.610 0.930 ;
      RECT 10.960 0.735 11.120 0.930 ;
      RECT 13.955 1.215 14.245 1.425 ;
      RECT 12.695 1.240 13.955 1.400 ;
      RECT 0.695 1.480 0.985 1.505 ;
      RECT 4.265 1.480 4.555 1.690 ;
      RECT 4.775 1.480 5.065 1.505 ;
      RECT 8.345 1.480 8.635 1.690 ;
      RECT 0.695 1.505 4.265 1.665 ;
      RECT 4.775 1.505 8.345 1.665 ;
      RECT 8.855 1.595 9.145 1.780 ;
      RECT 9.145 1.620 14.485 1.780 ;
      RECT 0.695 1.665 0.985 1.690 ;
      RECT 4.775 1.665 5.065 1.690 ;
      RECT 8.855 1.780 9.145 1.805 ;
      RECT 13.510 1.780 13.670 2.275 ;
      RECT 1.715 1.845 2.005 1.870 ;
      RECT 6.305 1.845 6.595 2.055 ;
      RECT 1.715 1.870 6.305 2.030 ;
      RECT 1.715 2.030 2.005 2.055 ;
      RECT 3.755 2.210 4.045 2.235 ;
      RECT 9.365 2.210 9.655 2.420 ;
      RECT 3.755 2.235 9.365 2.395 ;
      RECT 13.435 2.275 13.745 2.570 ;
      RECT 13.945 2.275 14.255 2.570 ;
      RECT 3.755 2.395 4.045 2.420 ;
    LAYER Metal2 ;
      RECT 12.470 0.375 12.670 2.455 ;
      RECT 0.740 0.485 0.940 1.485 ;
      RECT 1.250 0.485 1.450 2.635 ;
      RECT 1.760 0.485 1.960 1.850 ;
      RECT 3.800 0.485 4.000 2.215 ;
      RECT 4.310 0.485 4.510 1.485 ;
      RECT 4.820 0.485 5.020 1.485 ;
      RECT 5.330 0.485 5.530 2.635 ;
      RECT 5.840 0.485 6.040 1.160 ;
      RECT 6.350 0.485 6.550 1.850 ;
      RECT 6.860 0.485 7.060 2.635 ;
      RECT 8.390 0.485 8.590 1.485 ;
      RECT 8.900 0.485 9.100 1.600 ;
      RECT 9.410 0.485 9.610 2.215 ;
      RECT 9.920 0.485 10.120 2.835 ;
      RECT 10.430 0.485 10.630 2.000 ;
      RECT 10.940 0.485 11.140 1.160 ;
      RECT 5.795 1.160 6.085 1.360 ;
      RECT 10.895 1.160 11.185 1.360 ;
      RECT 13.955 1.220 14.245 1.420 ;
      RECT 14.000 1.420 14.200 2.000 ;
      RECT 0.695 1.485 0.985 1.685 ;
      RECT 4.265 1.485 4.555 1.685 ;
      RECT 4.775 1.485 5.065 1.685 ;
      RECT 8.345 1.485 8.635 1.685 ;
      RECT 8.855 1.600 9.145 1.800 ;
      RECT 1.715 1.850 2.005 2.050 ;
      RECT 6.305 1.850 6.595 2.050 ;
      RECT 10.385 2.000 10.675 2.200 ;
      RECT 13.955 2.000 14.245 2.200 ;
      RECT 14.000 2.200 14.200 2.565 ;
      RECT 3.755 2.215 4.045 2.415 ;
      RECT 9.365 2.215 9.655 2.415 ;
      RECT 1.205 2.635 1.495 2.835 ;
      RECT 5.285 2.635 5.575 2.835 ;
      RECT 6.860 2.635 9.920 2.835 ;
    LAYER Metal3 ;
      RECT 5.795 1.160 11.185 1.360 ;
      RECT 10.385 2.000 14.245 2.200 ;
  END
END cot_maj3_1

END LIBRARY

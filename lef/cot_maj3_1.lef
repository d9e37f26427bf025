VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO cot_maj3_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN cot_maj3_1 0 0 ;
  SIZE 12.000 BY 2.940 ;
  SYMMETRY X Y ;
  SITE cotally7t ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 2.535 1.115 2.745 1.405 ;
        RECT 1.805 1.180 2.535 1.340 ;
    END
  END A
  PIN A_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.055 1.155 1.345 1.365 ;
        RECT 1.345 1.180 1.555 1.340 ;
    END
  END A_N
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 3.495 1.115 3.705 1.405 ;
        RECT 3.705 1.180 4.405 1.340 ;
    END
  END B
  PIN B_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 5.855 1.155 6.145 1.365 ;
        RECT 4.655 1.180 5.855 1.340 ;
    END
  END B_N
  PIN C
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 6.375 1.115 6.585 1.405 ;
        RECT 6.585 1.180 7.210 1.340 ;
    END
  END C
  PIN C_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 8.295 1.115 8.505 1.405 ;
        RECT 7.460 1.180 8.295 1.340 ;
    END
  END C_N
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 8.785 0.330 8.945 2.610 ;
    END
  END Y
  PIN Y_N
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 11.335 0.330 11.495 2.610 ;
        RECT 11.495 1.155 11.905 1.365 ;
    END
  END Y_N
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 1.090 1.690 1.250 2.790 ;
        RECT 5.980 1.690 6.140 2.790 ;
        RECT 9.295 2.055 9.455 2.790 ;
        RECT 10.825 2.055 10.985 2.790 ;
        RECT 2.015 2.585 2.305 2.790 ;
        RECT 3.935 2.585 4.225 2.790 ;
        RECT 0.000 2.790 12.000 3.090 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.150 12.000 0.150 ;
        RECT 1.090 0.150 1.250 0.930 ;
        RECT 3.130 0.150 3.290 1.910 ;
        RECT 5.980 0.150 6.140 0.930 ;
        RECT 9.295 0.150 9.455 0.895 ;
        RECT 10.825 0.150 10.985 0.895 ;
        RECT 2.110 1.690 2.270 1.910 ;
        RECT 3.940 1.690 4.100 2.290 ;
        RECT 2.110 1.910 3.940 2.070 ;
        RECT 2.110 2.070 2.270 2.290 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 1.600 0.330 1.760 0.485 ;
      RECT 2.110 0.330 2.270 0.930 ;
      RECT 3.940 0.330 4.100 0.930 ;
      RECT 4.450 0.330 4.610 0.930 ;
      RECT 4.960 0.330 5.120 0.485 ;
      RECT 5.470 0.330 5.630 0.930 ;
      RECT 6.745 0.330 6.905 0.930 ;
      RECT 7.255 0.330 7.415 0.930 ;
      RECT 7.765 0.330 7.925 0.930 ;
      RECT 1.575 0.485 1.785 0.775 ;
      RECT 2.055 0.485 2.110 0.775 ;
      RECT 4.100 0.485 4.185 0.775 ;
      RECT 4.610 0.485 4.665 0.775 ;
      RECT 4.935 0.485 5.145 0.775 ;
      RECT 5.415 0.485 5.470 0.775 ;
      RECT 6.905 0.485 7.065 0.775 ;
      RECT 7.415 0.485 7.545 0.775 ;
      RECT 7.925 0.485 8.025 0.775 ;
      RECT 1.600 0.775 1.760 0.930 ;
      RECT 4.960 0.775 5.120 0.930 ;
      RECT 10.175 1.215 10.465 1.425 ;
      RECT 9.245 1.240 10.175 1.400 ;
      RECT 9.695 1.595 9.985 1.805 ;
      RECT 9.985 1.620 10.780 1.780 ;
      RECT 1.600 1.690 1.760 1.845 ;
      RECT 4.450 1.690 4.610 2.290 ;
      RECT 4.960 1.690 5.120 1.845 ;
      RECT 5.470 1.690 5.630 2.290 ;
      RECT 6.745 1.690 6.905 2.290 ;
      RECT 7.255 1.690 7.415 2.290 ;
      RECT 7.765 1.690 7.925 2.290 ;
      RECT 1.575 1.845 1.785 2.135 ;
      RECT 4.610 1.845 4.665 2.135 ;
      RECT 4.935 1.845 5.145 2.135 ;
      RECT 5.415 1.845 5.470 2.135 ;
      RECT 6.905 1.845 7.065 2.135 ;
      RECT 7.415 1.845 7.545 2.135 ;
      RECT 7.925 1.845 8.025 2.135 ;
      RECT 1.600 2.135 1.760 2.290 ;
      RECT 4.960 2.135 5.120 2.290 ;
      RECT 9.755 2.220 10.015 2.570 ;
      RECT 10.265 2.220 10.525 2.570 ;
      RECT 9.735 2.250 9.755 2.540 ;
      RECT 10.215 2.250 10.265 2.540 ;
    LAYER Metal2 ;
      RECT 1.580 0.275 1.780 0.995 ;
      RECT 4.940 0.275 5.140 0.995 ;
      RECT 7.340 0.275 7.540 0.995 ;
      RECT 9.740 0.275 9.940 2.540 ;
      RECT 2.060 0.485 2.260 2.835 ;
      RECT 3.980 0.485 4.180 2.835 ;
      RECT 4.460 0.485 4.660 1.205 ;
      RECT 5.420 0.485 5.620 1.405 ;
      RECT 6.860 0.485 7.060 1.205 ;
      RECT 7.820 0.485 8.020 1.405 ;
      RECT 10.220 1.175 10.420 2.540 ;
      RECT 1.580 1.535 1.780 2.255 ;
      RECT 4.940 1.535 5.140 2.255 ;
      RECT 7.340 1.535 7.540 2.255 ;
      RECT 4.460 1.845 4.660 2.565 ;
      RECT 5.420 1.845 5.620 2.665 ;
      RECT 6.860 1.845 7.060 2.565 ;
      RECT 7.820 1.845 8.020 2.665 ;
    LAYER Metal3 ;
      RECT 1.535 0.320 5.185 0.520 ;
      RECT 7.295 0.320 9.985 0.520 ;
      RECT 4.415 0.740 7.105 0.940 ;
      RECT 5.375 1.160 8.065 1.360 ;
      RECT 1.535 1.580 5.185 1.780 ;
      RECT 7.295 1.580 10.465 1.780 ;
      RECT 4.415 2.000 7.105 2.200 ;
      RECT 5.375 2.420 8.065 2.620 ;
  END
END cot_maj3_1

END LIBRARY

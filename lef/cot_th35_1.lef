VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO cot_th35_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN cot_th35_1 0 0 ;
  SIZE 30.240 BY 2.940 ;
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
        RECT 8.255 0.845 8.545 1.055 ;
        RECT 8.075 0.870 8.255 1.030 ;
        RECT 8.545 0.870 8.555 1.030 ;
    END
  END B
  PIN B_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 2.975 0.845 3.265 1.055 ;
        RECT 3.265 0.870 7.855 1.030 ;
    END
  END B_N
  PIN C
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 15.935 0.845 16.225 1.055 ;
        RECT 15.750 0.870 15.935 1.030 ;
        RECT 16.225 0.870 16.230 1.030 ;
    END
  END C
  PIN C_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 8.735 0.845 9.025 1.055 ;
        RECT 9.025 0.870 15.505 1.030 ;
    END
  END C_N
  PIN D
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 22.135 0.845 22.465 1.055 ;
        RECT 21.875 0.870 22.135 1.030 ;
    END
  END D
  PIN D_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 16.415 0.845 16.705 1.055 ;
        RECT 16.705 0.870 21.625 1.030 ;
    END
  END D_N
  PIN E
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 26.495 0.845 26.785 1.055 ;
        RECT 25.955 0.870 26.495 1.030 ;
    END
  END E
  PIN E_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 22.655 0.845 22.945 1.055 ;
        RECT 22.945 0.870 25.705 1.030 ;
    END
  END E_N
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 27.205 0.370 27.515 0.665 ;
        RECT 27.280 0.665 27.440 0.870 ;
        RECT 27.935 0.845 28.225 1.055 ;
        RECT 27.280 0.870 27.935 1.030 ;
        RECT 27.205 2.275 27.515 2.570 ;
    END
  END Y
  PIN Y_N
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 29.755 0.370 30.065 0.665 ;
        RECT 29.830 0.665 29.990 2.275 ;
        RECT 29.990 1.175 30.105 1.465 ;
        RECT 29.755 2.275 30.065 2.570 ;
    END
  END Y_N
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 27.715 2.275 28.025 2.570 ;
        RECT 29.245 2.275 29.555 2.570 ;
        RECT 27.790 2.570 27.950 2.790 ;
        RECT 29.320 2.570 29.480 2.790 ;
        RECT 1.205 2.630 1.495 2.790 ;
        RECT 3.755 2.630 4.045 2.790 ;
        RECT 7.835 2.630 8.125 2.790 ;
        RECT 9.365 2.630 9.655 2.790 ;
        RECT 15.485 2.630 15.775 2.790 ;
        RECT 0.000 2.790 30.240 3.090 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.150 30.240 0.150 ;
        RECT 0.250 0.150 0.410 0.370 ;
        RECT 2.290 0.150 2.450 0.370 ;
        RECT 5.860 0.150 6.020 0.370 ;
        RECT 12.490 0.150 12.650 0.370 ;
        RECT 27.790 0.150 27.950 0.370 ;
        RECT 29.320 0.150 29.480 0.370 ;
        RECT 0.175 0.370 0.485 0.665 ;
        RECT 2.215 0.370 2.525 0.665 ;
        RECT 5.785 0.370 6.095 0.665 ;
        RECT 12.415 0.370 12.725 0.665 ;
        RECT 27.715 0.370 28.025 0.665 ;
        RECT 29.245 0.370 29.555 0.665 ;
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
      RECT 6.295 0.370 6.605 0.665 ;
      RECT 6.805 0.370 7.115 0.665 ;
      RECT 7.315 0.370 7.625 0.665 ;
      RECT 7.825 0.370 8.135 0.665 ;
      RECT 9.355 0.370 9.665 0.665 ;
      RECT 9.865 0.370 10.175 0.665 ;
      RECT 10.375 0.370 10.685 0.665 ;
      RECT 10.885 0.370 11.195 0.665 ;
      RECT 11.395 0.370 11.705 0.665 ;
      RECT 11.905 0.370 12.215 0.665 ;
      RECT 12.925 0.370 13.235 0.665 ;
      RECT 13.435 0.370 13.745 0.665 ;
      RECT 13.945 0.370 14.255 0.665 ;
      RECT 14.455 0.370 14.765 0.665 ;
      RECT 14.965 0.370 15.275 0.665 ;
      RECT 15.475 0.370 15.785 0.665 ;
      RECT 17.005 0.370 17.315 0.665 ;
      RECT 17.515 0.370 17.825 0.665 ;
      RECT 18.025 0.370 18.335 0.665 ;
      RECT 18.535 0.370 18.845 0.665 ;
      RECT 19.045 0.370 19.355 0.665 ;
      RECT 19.555 0.370 19.865 0.665 ;
      RECT 20.065 0.370 20.375 0.665 ;
      RECT 20.575 0.370 20.885 0.665 ;
      RECT 21.085 0.370 21.395 0.665 ;
      RECT 21.595 0.370 21.905 0.665 ;
      RECT 23.125 0.370 23.435 0.665 ;
      RECT 23.635 0.370 23.945 0.665 ;
      RECT 24.145 0.370 24.455 0.665 ;
      RECT 24.655 0.370 24.965 0.665 ;
      RECT 25.165 0.370 25.475 0.665 ;
      RECT 25.675 0.370 25.985 0.665 ;
      RECT 0.695 1.215 0.985 1.240 ;
      RECT 4.775 1.215 5.065 1.425 ;
      RECT 5.285 1.215 5.575 1.240 ;
      RECT 11.405 1.215 11.695 1.425 ;
      RECT 11.915 1.215 12.205 1.240 ;
      RECT 19.055 1.215 19.345 1.425 ;
      RECT 20.075 1.215 20.365 1.240 ;
      RECT 24.665 1.215 24.955 1.425 ;
      RECT 25.175 1.215 25.465 1.240 ;
      RECT 28.745 1.215 29.035 1.425 ;
      RECT 0.695 1.240 4.775 1.400 ;
      RECT 5.285 1.240 11.405 1.400 ;
      RECT 11.915 1.240 19.055 1.400 ;
      RECT 20.075 1.240 24.665 1.400 ;
      RECT 25.175 1.240 28.745 1.400 ;
      RECT 0.695 1.400 0.985 1.425 ;
      RECT 5.285 1.400 5.575 1.425 ;
      RECT 11.915 1.400 12.205 1.425 ;
      RECT 20.075 1.400 20.365 1.425 ;
      RECT 25.175 1.400 25.465 1.425 ;
      RECT 1.715 1.595 2.005 1.620 ;
      RECT 6.815 1.595 7.105 1.805 ;
      RECT 7.325 1.595 7.615 1.620 ;
      RECT 14.465 1.595 14.755 1.805 ;
      RECT 14.975 1.595 15.265 1.620 ;
      RECT 21.605 1.595 21.895 1.805 ;
      RECT 23.645 1.595 23.935 1.780 ;
      RECT 1.715 1.620 6.815 1.780 ;
      RECT 7.325 1.620 14.465 1.780 ;
      RECT 14.975 1.620 21.605 1.780 ;
      RECT 23.935 1.620 29.275 1.780 ;
      RECT 1.715 1.780 2.005 1.805 ;
      RECT 7.325 1.780 7.615 1.805 ;
      RECT 14.975 1.780 15.265 1.805 ;
      RECT 23.645 1.780 23.935 1.805 ;
      RECT 28.300 1.780 28.460 2.275 ;
      RECT 4.265 1.995 4.555 2.020 ;
      RECT 10.385 1.995 10.675 2.205 ;
      RECT 10.895 1.995 11.185 2.020 ;
      RECT 18.035 1.995 18.325 2.205 ;
      RECT 18.545 1.995 18.835 2.020 ;
      RECT 24.155 1.995 24.445 2.205 ;
      RECT 4.265 2.020 10.385 2.180 ;
      RECT 10.895 2.020 18.035 2.180 ;
      RECT 18.545 2.020 24.155 2.180 ;
      RECT 4.265 2.180 4.555 2.205 ;
      RECT 10.895 2.180 11.185 2.205 ;
      RECT 18.545 2.180 18.835 2.205 ;
      RECT 28.225 2.275 28.535 2.570 ;
      RECT 28.735 2.275 29.045 2.570 ;
    LAYER Metal2 ;
      RECT 0.740 0.375 0.940 1.220 ;
      RECT 1.250 0.375 1.450 2.635 ;
      RECT 1.760 0.375 1.960 1.600 ;
      RECT 3.800 0.375 4.000 2.635 ;
      RECT 4.310 0.375 4.510 2.000 ;
      RECT 4.820 0.375 5.020 1.220 ;
      RECT 5.330 0.375 5.530 1.220 ;
      RECT 6.350 0.375 6.550 1.160 ;
      RECT 6.860 0.375 7.060 1.600 ;
      RECT 7.370 0.375 7.570 1.600 ;
      RECT 7.880 0.375 8.080 2.635 ;
      RECT 9.410 0.375 9.610 2.635 ;
      RECT 9.920 0.375 10.120 1.580 ;
      RECT 10.430 0.375 10.630 2.000 ;
      RECT 10.940 0.375 11.140 2.000 ;
      RECT 11.450 0.375 11.650 1.220 ;
      RECT 11.960 0.375 12.160 1.220 ;
      RECT 12.980 0.375 13.180 2.000 ;
      RECT 13.490 0.375 13.690 1.160 ;
      RECT 14.000 0.375 14.200 1.160 ;
      RECT 14.510 0.375 14.710 1.600 ;
      RECT 15.020 0.375 15.220 1.600 ;
      RECT 15.530 0.375 15.730 2.635 ;
      RECT 17.060 0.375 17.260 1.580 ;
      RECT 17.570 0.375 17.770 1.580 ;
      RECT 18.080 0.375 18.280 2.000 ;
      RECT 18.590 0.375 18.790 2.000 ;
      RECT 19.100 0.375 19.300 1.220 ;
      RECT 19.610 0.375 19.810 2.000 ;
      RECT 20.120 0.375 20.320 1.220 ;
      RECT 20.630 0.375 20.830 1.160 ;
      RECT 21.140 0.375 21.340 1.160 ;
      RECT 21.650 0.375 21.850 1.600 ;
      RECT 23.180 0.375 23.380 1.580 ;
      RECT 23.690 0.375 23.890 1.600 ;
      RECT 24.200 0.375 24.400 2.000 ;
      RECT 24.710 0.375 24.910 1.220 ;
      RECT 25.220 0.375 25.420 1.220 ;
      RECT 25.730 0.375 25.930 1.160 ;
      RECT 27.260 0.375 27.460 2.565 ;
      RECT 6.305 1.160 6.595 1.360 ;
      RECT 13.445 1.160 13.735 1.360 ;
      RECT 13.955 1.160 14.245 1.360 ;
      RECT 20.585 1.160 20.875 1.360 ;
      RECT 21.095 1.160 21.385 1.360 ;
      RECT 25.685 1.160 25.975 1.360 ;
      RECT 0.695 1.220 0.985 1.420 ;
      RECT 4.775 1.220 5.065 1.420 ;
      RECT 5.285 1.220 5.575 1.420 ;
      RECT 11.405 1.220 11.695 1.420 ;
      RECT 11.915 1.220 12.205 1.420 ;
      RECT 19.055 1.220 19.345 1.420 ;
      RECT 20.075 1.220 20.365 1.420 ;
      RECT 24.665 1.220 24.955 1.420 ;
      RECT 25.175 1.220 25.465 1.420 ;
      RECT 28.745 1.220 29.035 1.420 ;
      RECT 28.790 1.420 28.990 2.565 ;
      RECT 9.875 1.580 10.165 1.780 ;
      RECT 17.015 1.580 17.305 1.780 ;
      RECT 17.525 1.580 17.815 1.780 ;
      RECT 23.135 1.580 23.425 1.780 ;
      RECT 1.715 1.600 2.005 1.800 ;
      RECT 6.815 1.600 7.105 1.800 ;
      RECT 7.325 1.600 7.615 1.800 ;
      RECT 14.465 1.600 14.755 1.800 ;
      RECT 14.975 1.600 15.265 1.800 ;
      RECT 21.605 1.600 21.895 1.800 ;
      RECT 23.645 1.600 23.935 1.800 ;
      RECT 4.265 2.000 4.555 2.200 ;
      RECT 10.385 2.000 10.675 2.200 ;
      RECT 10.895 2.000 11.185 2.200 ;
      RECT 12.935 2.000 13.225 2.200 ;
      RECT 18.035 2.000 18.325 2.200 ;
      RECT 18.545 2.000 18.835 2.200 ;
      RECT 19.565 2.000 19.855 2.200 ;
      RECT 24.155 2.000 24.445 2.200 ;
      RECT 1.205 2.635 1.495 2.835 ;
      RECT 3.755 2.635 4.045 2.835 ;
      RECT 7.835 2.635 8.125 2.835 ;
      RECT 9.365 2.635 9.655 2.835 ;
      RECT 15.485 2.635 15.775 2.835 ;
    LAYER Metal3 ;
      RECT 6.305 1.160 13.735 1.360 ;
      RECT 13.955 1.160 20.875 1.360 ;
      RECT 21.095 1.160 25.975 1.360 ;
      RECT 9.875 1.580 17.305 1.780 ;
      RECT 17.525 1.580 23.425 1.780 ;
      RECT 12.935 2.000 19.855 2.200 ;
  END
END cot_th35_1

END LIBRARY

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
        RECT 2.495 1.110 2.785 1.320 ;
        RECT 1.985 1.135 2.495 1.295 ;
    END
  END A
  PIN A_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.095 1.110 0.455 1.320 ;
        RECT 0.455 1.135 1.735 1.295 ;
    END
  END A_N
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 8.255 1.110 8.545 1.320 ;
        RECT 8.075 1.135 8.255 1.295 ;
        RECT 8.545 1.135 8.555 1.295 ;
    END
  END B
  PIN B_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 2.975 1.110 3.265 1.320 ;
        RECT 3.265 1.135 7.855 1.295 ;
    END
  END B_N
  PIN C
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 15.935 1.110 16.225 1.320 ;
        RECT 15.750 1.135 15.935 1.295 ;
        RECT 16.225 1.135 16.230 1.295 ;
    END
  END C
  PIN C_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 8.735 1.110 9.025 1.320 ;
        RECT 9.025 1.135 15.505 1.295 ;
    END
  END C_N
  PIN D
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 22.135 1.110 22.465 1.320 ;
        RECT 21.875 1.135 22.135 1.295 ;
    END
  END D
  PIN D_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 16.415 1.110 16.705 1.320 ;
        RECT 16.705 1.135 21.625 1.295 ;
    END
  END D_N
  PIN E
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 26.495 1.110 26.785 1.320 ;
        RECT 25.955 1.135 26.495 1.295 ;
    END
  END E
  PIN E_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 22.655 1.110 22.945 1.320 ;
        RECT 22.945 1.135 25.705 1.295 ;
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
        RECT 27.280 2.010 27.440 2.205 ;
        RECT 27.215 2.205 27.505 2.415 ;
        RECT 27.280 2.415 27.440 2.610 ;
    END
  END Y
  PIN Y_N
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 29.755 0.370 30.065 0.665 ;
        RECT 29.830 0.665 29.990 2.610 ;
        RECT 29.990 1.175 30.105 1.465 ;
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
        RECT 0.250 0.150 0.410 0.930 ;
        RECT 2.290 0.150 2.450 0.930 ;
        RECT 5.860 0.150 6.020 0.930 ;
        RECT 12.490 0.150 12.650 0.930 ;
        RECT 27.790 0.150 27.950 0.370 ;
        RECT 29.320 0.150 29.480 0.370 ;
        RECT 27.715 0.370 28.025 0.665 ;
        RECT 29.245 0.370 29.555 0.665 ;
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
      RECT 6.370 0.330 6.530 0.525 ;
      RECT 6.880 0.330 7.040 0.525 ;
      RECT 7.390 0.330 7.550 0.525 ;
      RECT 7.900 0.330 8.060 0.525 ;
      RECT 9.430 0.330 9.590 0.525 ;
      RECT 9.940 0.330 10.100 0.525 ;
      RECT 10.450 0.330 10.610 0.525 ;
      RECT 10.960 0.330 11.120 0.525 ;
      RECT 11.470 0.330 11.630 0.525 ;
      RECT 11.980 0.330 12.140 0.525 ;
      RECT 13.000 0.330 13.160 0.525 ;
      RECT 13.510 0.330 13.670 0.525 ;
      RECT 14.020 0.330 14.180 0.525 ;
      RECT 14.530 0.330 14.690 0.525 ;
      RECT 15.040 0.330 15.200 0.525 ;
      RECT 15.550 0.330 15.710 0.525 ;
      RECT 17.080 0.330 17.240 0.525 ;
      RECT 17.590 0.330 17.750 0.525 ;
      RECT 18.100 0.330 18.260 0.525 ;
      RECT 18.610 0.330 18.770 0.525 ;
      RECT 19.120 0.330 19.280 0.525 ;
      RECT 19.630 0.330 19.790 0.525 ;
      RECT 20.140 0.330 20.300 0.525 ;
      RECT 20.650 0.330 20.810 0.525 ;
      RECT 21.160 0.330 21.320 0.525 ;
      RECT 21.670 0.330 21.830 0.525 ;
      RECT 23.200 0.330 23.360 0.525 ;
      RECT 23.710 0.330 23.870 0.525 ;
      RECT 24.220 0.330 24.380 0.525 ;
      RECT 24.730 0.330 24.890 0.525 ;
      RECT 25.240 0.330 25.400 0.525 ;
      RECT 25.750 0.330 25.910 0.525 ;
      RECT 0.695 0.525 0.985 0.735 ;
      RECT 1.205 0.525 1.495 0.735 ;
      RECT 1.715 0.525 2.005 0.735 ;
      RECT 3.755 0.525 4.045 0.735 ;
      RECT 4.265 0.525 4.555 0.735 ;
      RECT 4.775 0.525 5.065 0.735 ;
      RECT 5.285 0.525 5.575 0.735 ;
      RECT 6.305 0.525 6.595 0.735 ;
      RECT 6.815 0.525 7.105 0.735 ;
      RECT 7.325 0.525 7.615 0.735 ;
      RECT 7.835 0.525 8.125 0.735 ;
      RECT 9.365 0.525 9.655 0.735 ;
      RECT 9.875 0.525 10.165 0.735 ;
      RECT 10.385 0.525 10.675 0.735 ;
      RECT 10.895 0.525 11.185 0.735 ;
      RECT 11.405 0.525 11.695 0.735 ;
      RECT 11.915 0.525 12.205 0.735 ;
      RECT 12.935 0.525 13.225 0.735 ;
      RECT 13.445 0.525 13.735 0.735 ;
      RECT 13.955 0.525 14.245 0.735 ;
      RECT 14.465 0.525 14.755 0.735 ;
      RECT 14.975 0.525 15.265 0.735 ;
      RECT 15.485 0.525 15.775 0.735 ;
      RECT 17.015 0.525 17.305 0.735 ;
      RECT 17.525 0.525 17.815 0.735 ;
      RECT 18.035 0.525 18.325 0.735 ;
      RECT 18.545 0.525 18.835 0.735 ;
      RECT 19.055 0.525 19.345 0.735 ;
      RECT 19.565 0.525 19.855 0.735 ;
      RECT 20.075 0.525 20.365 0.735 ;
      RECT 20.585 0.525 20.875 0.735 ;
      RECT 21.095 0.525 21.385 0.735 ;
      RECT 21.605 0.525 21.895 0.735 ;
      RECT 23.135 0.525 23.425 0.735 ;
      RECT 23.645 0.525 23.935 0.735 ;
      RECT 24.155 0.525 24.445 0.735 ;
      RECT 24.665 0.525 24.955 0.735 ;
      RECT 25.175 0.525 25.465 0.735 ;
      RECT 25.685 0.525 25.975 0.735 ;
      RECT 0.760 0.735 0.920 0.930 ;
      RECT 1.270 0.735 1.430 0.930 ;
      RECT 1.780 0.735 1.940 0.930 ;
      RECT 3.820 0.735 3.980 0.930 ;
      RECT 4.330 0.735 4.490 0.930 ;
      RECT 4.840 0.735 5.000 0.930 ;
      RECT 5.350 0.735 5.510 0.930 ;
      RECT 6.370 0.735 6.530 0.930 ;
      RECT 6.880 0.735 7.040 0.930 ;
      RECT 7.390 0.735 7.550 0.930 ;
      RECT 7.900 0.735 8.060 0.930 ;
      RECT 9.430 0.735 9.590 0.930 ;
      RECT 9.940 0.735 10.100 0.930 ;
      RECT 10.450 0.735 10.610 0.930 ;
      RECT 10.960 0.735 11.120 0.930 ;
      RECT 11.470 0.735 11.630 0.930 ;
      RECT 11.980 0.735 12.140 0.930 ;
      RECT 13.000 0.735 13.160 0.930 ;
      RECT 13.510 0.735 13.670 0.930 ;
      RECT 14.020 0.735 14.180 0.930 ;
      RECT 14.530 0.735 14.690 0.930 ;
      RECT 15.040 0.735 15.200 0.930 ;
      RECT 15.550 0.735 15.710 0.930 ;
      RECT 17.080 0.735 17.240 0.930 ;
      RECT 17.590 0.735 17.750 0.930 ;
      RECT 18.100 0.735 18.260 0.930 ;
      RECT 18.610 0.735 18.770 0.930 ;
      RECT 19.120 0.735 19.280 0.930 ;
      RECT 19.630 0.735 19.790 0.930 ;
      RECT 20.140 0.735 20.300 0.930 ;
      RECT 20.650 0.735 20.810 0.930 ;
      RECT 21.160 0.735 21.320 0.930 ;
      RECT 21.670 0.735 21.830 0.930 ;
      RECT 23.200 0.735 23.360 0.930 ;
      RECT 23.710 0.735 23.870 0.930 ;
      RECT 24.220 0.735 24.380 0.930 ;
      RECT 24.730 0.735 24.890 0.930 ;
      RECT 25.240 0.735 25.400 0.930 ;
      RECT 25.750 0.735 25.910 0.930 ;
      RECT 28.745 1.215 29.035 1.425 ;
      RECT 27.485 1.240 28.745 1.400 ;
      RECT 0.695 1.475 0.985 1.500 ;
      RECT 4.775 1.475 5.065 1.685 ;
      RECT 5.285 1.475 5.575 1.500 ;
      RECT 11.405 1.475 11.695 1.685 ;
      RECT 11.915 1.475 12.205 1.500 ;
      RECT 19.055 1.475 19.345 1.685 ;
      RECT 20.075 1.475 20.365 1.500 ;
      RECT 24.665 1.475 24.955 1.685 ;
      RECT 0.695 1.500 4.775 1.660 ;
      RECT 5.285 1.500 11.405 1.660 ;
      RECT 11.915 1.500 19.055 1.660 ;
      RECT 20.075 1.500 24.665 1.660 ;
      RECT 28.300 1.620 28.460 2.275 ;
      RECT 28.460 1.620 29.275 1.780 ;
      RECT 0.695 1.660 0.985 1.685 ;
      RECT 5.285 1.660 5.575 1.685 ;
      RECT 11.915 1.660 12.205 1.685 ;
      RECT 20.075 1.660 20.365 1.685 ;
      RECT 1.715 1.865 2.005 1.890 ;
      RECT 6.815 1.865 7.105 2.075 ;
      RECT 7.325 1.865 7.615 1.890 ;
      RECT 14.465 1.865 14.755 2.075 ;
      RECT 14.975 1.865 15.265 1.890 ;
      RECT 21.605 1.865 21.895 2.075 ;
      RECT 1.715 1.890 6.815 2.050 ;
      RECT 7.325 1.890 14.465 2.050 ;
      RECT 14.975 1.890 21.605 2.050 ;
      RECT 1.715 2.050 2.005 2.075 ;
      RECT 7.325 2.050 7.615 2.075 ;
      RECT 14.975 2.050 15.265 2.075 ;
      RECT 4.265 2.255 4.555 2.280 ;
      RECT 10.385 2.255 10.675 2.465 ;
      RECT 10.895 2.255 11.185 2.280 ;
      RECT 18.035 2.255 18.325 2.465 ;
      RECT 18.545 2.255 18.835 2.280 ;
      RECT 24.155 2.255 24.445 2.465 ;
      RECT 28.225 2.275 28.535 2.570 ;
      RECT 28.735 2.275 29.045 2.570 ;
      RECT 4.265 2.280 10.385 2.440 ;
      RECT 10.895 2.280 18.035 2.440 ;
      RECT 18.545 2.280 24.155 2.440 ;
      RECT 4.265 2.440 4.555 2.465 ;
      RECT 10.895 2.440 11.185 2.465 ;
      RECT 18.545 2.440 18.835 2.465 ;
    LAYER Metal2 ;
      RECT 27.260 0.375 27.460 2.455 ;
      RECT 0.740 0.485 0.940 1.480 ;
      RECT 1.250 0.485 1.450 2.635 ;
      RECT 1.760 0.485 1.960 1.870 ;
      RECT 3.800 0.485 4.000 2.635 ;
      RECT 4.310 0.485 4.510 2.260 ;
      RECT 4.820 0.485 5.020 1.480 ;
      RECT 5.330 0.485 5.530 1.480 ;
      RECT 6.350 0.485 6.550 1.160 ;
      RECT 6.860 0.485 7.060 1.870 ;
      RECT 7.370 0.485 7.570 1.870 ;
      RECT 7.880 0.485 8.080 2.635 ;
      RECT 9.410 0.485 9.610 2.635 ;
      RECT 9.920 0.485 10.120 1.580 ;
      RECT 10.430 0.485 10.630 2.260 ;
      RECT 10.940 0.485 11.140 2.260 ;
      RECT 11.450 0.485 11.650 1.480 ;
      RECT 11.960 0.485 12.160 1.480 ;
      RECT 12.980 0.485 13.180 2.000 ;
      RECT 13.490 0.485 13.690 1.160 ;
      RECT 14.000 0.485 14.200 1.160 ;
      RECT 14.510 0.485 14.710 1.870 ;
      RECT 15.020 0.485 15.220 1.870 ;
      RECT 15.530 0.485 15.730 2.635 ;
      RECT 17.060 0.485 17.260 1.580 ;
      RECT 17.570 0.485 17.770 1.580 ;
      RECT 18.080 0.485 18.280 2.260 ;
      RECT 18.590 0.485 18.790 2.260 ;
      RECT 19.100 0.485 19.300 1.480 ;
      RECT 19.610 0.485 19.810 2.000 ;
      RECT 20.120 0.485 20.320 1.480 ;
      RECT 20.630 0.485 20.830 1.160 ;
      RECT 21.140 0.485 21.340 1.160 ;
      RECT 21.650 0.485 21.850 1.870 ;
      RECT 23.180 0.485 23.380 1.580 ;
      RECT 23.690 0.485 23.890 1.580 ;
      RECT 24.200 0.485 24.400 2.260 ;
      RECT 24.710 0.485 24.910 1.480 ;
      RECT 25.220 0.485 25.420 2.000 ;
      RECT 25.730 0.485 25.930 1.160 ;
      RECT 6.305 1.160 6.595 1.360 ;
      RECT 13.445 1.160 13.735 1.360 ;
      RECT 13.955 1.160 14.245 1.360 ;
      RECT 20.585 1.160 20.875 1.360 ;
      RECT 21.095 1.160 21.385 1.360 ;
      RECT 25.685 1.160 25.975 1.360 ;
      RECT 28.745 1.220 29.035 1.420 ;
      RECT 28.790 1.420 28.990 2.000 ;
      RECT 0.695 1.480 0.985 1.680 ;
      RECT 4.775 1.480 5.065 1.680 ;
      RECT 5.285 1.480 5.575 1.680 ;
      RECT 11.405 1.480 11.695 1.680 ;
      RECT 11.915 1.480 12.205 1.680 ;
      RECT 19.055 1.480 19.345 1.680 ;
      RECT 20.075 1.480 20.365 1.680 ;
      RECT 24.665 1.480 24.955 1.680 ;
      RECT 9.875 1.580 10.165 1.780 ;
      RECT 17.015 1.580 17.305 1.780 ;
      RECT 17.525 1.580 17.815 1.780 ;
      RECT 23.135 1.580 23.425 1.780 ;
      RECT 23.645 1.580 23.935 1.780 ;
      RECT 28.235 1.580 28.525 1.780 ;
      RECT 28.280 1.780 28.480 2.565 ;
      RECT 1.715 1.870 2.005 2.070 ;
      RECT 6.815 1.870 7.105 2.070 ;
      RECT 7.325 1.870 7.615 2.070 ;
      RECT 14.465 1.870 14.755 2.070 ;
      RECT 14.975 1.870 15.265 2.070 ;
      RECT 21.605 1.870 21.895 2.070 ;
      RECT 12.935 2.000 13.225 2.200 ;
      RECT 19.565 2.000 19.855 2.200 ;
      RECT 25.175 2.000 25.465 2.200 ;
      RECT 28.745 2.000 29.035 2.200 ;
      RECT 28.790 2.200 28.990 2.565 ;
      RECT 4.265 2.260 4.555 2.460 ;
      RECT 10.385 2.260 10.675 2.460 ;
      RECT 10.895 2.260 11.185 2.460 ;
      RECT 18.035 2.260 18.325 2.460 ;
      RECT 18.545 2.260 18.835 2.460 ;
      RECT 24.155 2.260 24.445 2.460 ;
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
      RECT 23.645 1.580 28.525 1.780 ;
      RECT 12.935 2.000 19.855 2.200 ;
      RECT 25.175 2.000 29.035 2.200 ;
  END
END cot_th35_1

END LIBRARY

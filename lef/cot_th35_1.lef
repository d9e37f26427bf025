VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO cot_th35_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN cot_th35_1 0 0 ;
  SIZE 19.680 BY 2.940 ;
  SYMMETRY X Y ;
  SITE cotally7t ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.615 1.115 0.825 1.405 ;
        RECT 0.825 1.180 1.465 1.340 ;
    END
  END A
  PIN A_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 2.055 1.115 2.265 1.405 ;
        RECT 1.715 1.180 2.055 1.340 ;
    END
  END A_N
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 4.935 1.115 5.145 1.405 ;
        RECT 4.265 1.180 4.935 1.340 ;
    END
  END B
  PIN B_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 2.535 1.115 2.745 1.405 ;
        RECT 2.745 1.180 4.015 1.340 ;
    END
  END B_N
  PIN C
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 7.335 1.115 7.545 1.405 ;
        RECT 6.045 1.180 7.335 1.340 ;
        RECT 7.545 1.180 9.570 1.340 ;
    END
  END C
  PIN C_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 10.215 1.115 10.425 1.405 ;
        RECT 9.820 1.180 10.215 1.340 ;
    END
  END C_N
  PIN D
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 11.175 1.115 11.385 1.405 ;
        RECT 10.840 1.180 11.175 1.340 ;
    END
  END D
  PIN D_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 12.615 1.115 12.825 1.405 ;
        RECT 11.860 1.180 12.615 1.340 ;
        RECT 12.825 1.180 13.650 1.340 ;
    END
  END D_N
  PIN E
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 14.055 1.115 14.265 1.405 ;
        RECT 14.265 1.180 14.880 1.340 ;
    END
  END E
  PIN E_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 15.975 1.115 16.185 1.405 ;
        RECT 15.130 1.180 15.975 1.340 ;
    END
  END E_N
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 16.465 0.330 16.625 2.610 ;
    END
  END Y
  PIN Y_N
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 19.015 0.330 19.175 2.610 ;
        RECT 19.175 1.155 19.585 1.365 ;
    END
  END Y_N
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 2.020 1.690 2.180 2.790 ;
        RECT 2.530 1.690 2.690 2.790 ;
        RECT 10.125 1.690 10.285 2.790 ;
        RECT 16.975 2.055 17.135 2.790 ;
        RECT 18.505 2.055 18.665 2.790 ;
        RECT 1.055 2.585 1.345 2.790 ;
        RECT 4.415 2.585 4.705 2.610 ;
        RECT 5.855 2.585 6.145 2.610 ;
        RECT 1.000 2.610 1.055 2.790 ;
        RECT 4.415 2.610 4.730 2.790 ;
        RECT 5.840 2.610 6.145 2.790 ;
        RECT 0.000 2.790 19.680 3.090 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.150 19.680 0.150 ;
        RECT 0.250 0.150 0.410 1.910 ;
        RECT 2.020 0.150 2.180 0.930 ;
        RECT 2.530 0.150 2.690 0.930 ;
        RECT 5.330 0.150 5.490 1.910 ;
        RECT 10.125 0.150 10.285 0.930 ;
        RECT 16.975 0.150 17.135 0.895 ;
        RECT 18.505 0.150 18.665 0.895 ;
        RECT 1.000 1.690 1.160 2.290 ;
        RECT 4.570 1.690 4.730 1.910 ;
        RECT 5.840 1.690 6.000 2.290 ;
        RECT 0.250 1.910 1.000 2.070 ;
        RECT 4.570 1.910 5.840 2.070 ;
        RECT 4.570 2.070 4.730 2.290 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 1.000 0.330 1.160 0.930 ;
      RECT 1.510 0.330 1.670 0.930 ;
      RECT 3.040 0.330 3.200 0.485 ;
      RECT 3.550 0.330 3.710 0.930 ;
      RECT 4.060 0.330 4.220 0.930 ;
      RECT 4.570 0.330 4.730 0.930 ;
      RECT 5.840 0.330 6.000 0.930 ;
      RECT 6.350 0.330 6.510 0.930 ;
      RECT 6.860 0.330 7.020 0.485 ;
      RECT 7.370 0.330 7.530 0.930 ;
      RECT 7.880 0.330 8.040 0.930 ;
      RECT 8.390 0.330 8.550 0.485 ;
      RECT 9.105 0.330 9.265 0.930 ;
      RECT 9.615 0.330 9.775 0.930 ;
      RECT 10.635 0.330 10.795 0.930 ;
      RECT 11.145 0.330 11.305 0.550 ;
      RECT 11.655 0.330 11.815 0.930 ;
      RECT 12.165 0.330 12.325 0.485 ;
      RECT 12.675 0.330 12.835 0.550 ;
      RECT 13.185 0.330 13.345 0.930 ;
      RECT 13.695 0.330 13.855 0.930 ;
      RECT 14.415 0.330 14.575 0.930 ;
      RECT 14.925 0.330 15.085 0.930 ;
      RECT 15.435 0.330 15.595 0.930 ;
      RECT 1.160 0.485 1.305 0.775 ;
      RECT 1.670 0.485 1.785 0.775 ;
      RECT 3.015 0.485 3.225 0.775 ;
      RECT 3.495 0.485 3.550 0.775 ;
      RECT 3.975 0.485 4.060 0.775 ;
      RECT 4.455 0.485 4.570 0.775 ;
      RECT 6.000 0.485 6.105 0.775 ;
      RECT 6.510 0.485 6.585 0.775 ;
      RECT 6.855 0.485 7.065 0.550 ;
      RECT 7.815 0.485 7.880 0.775 ;
      RECT 8.295 0.485 8.550 0.550 ;
      RECT 9.775 0.485 9.945 0.775 ;
      RECT 10.795 0.485 10.905 0.775 ;
      RECT 11.815 0.485 11.865 0.775 ;
      RECT 12.135 0.485 12.345 0.775 ;
      RECT 13.095 0.485 13.185 0.775 ;
      RECT 13.575 0.485 13.695 0.775 ;
      RECT 14.575 0.485 14.745 0.775 ;
      RECT 15.085 0.485 15.225 0.775 ;
      RECT 15.595 0.485 15.705 0.775 ;
      RECT 6.855 0.550 7.370 0.710 ;
      RECT 8.295 0.550 9.105 0.710 ;
      RECT 11.145 0.550 11.655 0.710 ;
      RECT 12.675 0.550 13.095 0.710 ;
      RECT 6.855 0.710 7.065 0.775 ;
      RECT 8.295 0.710 8.550 0.775 ;
      RECT 11.145 0.710 11.305 0.930 ;
      RECT 12.675 0.710 12.835 0.930 ;
      RECT 3.040 0.775 3.200 0.930 ;
      RECT 6.860 0.775 7.020 0.930 ;
      RECT 8.390 0.775 8.550 0.930 ;
      RECT 12.165 0.775 12.325 0.930 ;
      RECT 17.855 1.215 18.145 1.425 ;
      RECT 16.925 1.240 17.855 1.400 ;
      RECT 17.375 1.595 17.665 1.805 ;
      RECT 17.665 1.620 18.460 1.780 ;
      RECT 1.510 1.690 1.670 2.290 ;
      RECT 3.040 1.690 3.200 1.845 ;
      RECT 3.550 1.690 3.710 2.290 ;
      RECT 4.060 1.690 4.220 2.290 ;
      RECT 6.350 1.690 6.510 2.290 ;
      RECT 6.860 1.690 7.020 1.845 ;
      RECT 7.370 1.690 7.530 2.290 ;
      RECT 7.880 1.690 8.040 2.290 ;
      RECT 8.390 1.690 8.550 1.845 ;
      RECT 9.105 1.690 9.265 2.290 ;
      RECT 9.615 1.690 9.775 2.290 ;
      RECT 10.635 1.690 10.795 2.290 ;
      RECT 11.145 1.690 11.305 1.910 ;
      RECT 11.655 1.690 11.815 2.290 ;
      RECT 12.165 1.690 12.325 1.845 ;
      RECT 12.675 1.690 12.835 1.910 ;
      RECT 13.185 1.690 13.345 2.290 ;
      RECT 13.695 1.690 13.855 2.290 ;
      RECT 14.415 1.690 14.575 2.290 ;
      RECT 14.925 1.690 15.085 2.290 ;
      RECT 15.435 1.690 15.595 2.290 ;
      RECT 1.670 1.845 1.785 2.135 ;
      RECT 3.015 1.845 3.225 2.135 ;
      RECT 3.495 1.845 3.550 2.135 ;
      RECT 3.975 1.845 4.060 2.135 ;
      RECT 6.510 1.845 6.585 2.135 ;
      RECT 6.855 1.845 7.065 1.910 ;
      RECT 7.815 1.845 7.880 2.135 ;
      RECT 8.295 1.845 8.550 1.910 ;
      RECT 9.775 1.845 9.945 2.135 ;
      RECT 10.795 1.845 10.905 2.135 ;
      RECT 11.815 1.845 11.865 2.135 ;
      RECT 12.135 1.845 12.345 2.135 ;
      RECT 13.095 1.845 13.185 2.135 ;
      RECT 13.575 1.845 13.695 2.135 ;
      RECT 14.575 1.845 14.745 2.135 ;
      RECT 15.085 1.845 15.225 2.135 ;
      RECT 15.595 1.845 15.705 2.135 ;
      RECT 6.855 1.910 7.370 2.070 ;
      RECT 8.295 1.910 9.105 2.070 ;
      RECT 11.145 1.910 11.655 2.070 ;
      RECT 12.675 1.910 13.095 2.070 ;
      RECT 6.855 2.070 7.065 2.135 ;
      RECT 8.295 2.070 8.550 2.135 ;
      RECT 11.145 2.070 11.305 2.290 ;
      RECT 12.675 2.070 12.835 2.290 ;
      RECT 3.040 2.135 3.200 2.290 ;
      RECT 6.860 2.135 7.020 2.290 ;
      RECT 8.390 2.135 8.550 2.290 ;
      RECT 12.165 2.135 12.325 2.290 ;
      RECT 17.435 2.220 17.695 2.570 ;
      RECT 17.945 2.220 18.205 2.570 ;
      RECT 17.415 2.250 17.435 2.540 ;
      RECT 17.895 2.250 17.945 2.540 ;
    LAYER Metal2 ;
      RECT 3.020 0.275 3.220 0.995 ;
      RECT 8.300 0.275 8.500 0.995 ;
      RECT 9.740 0.275 9.940 0.995 ;
      RECT 13.580 0.275 13.780 0.995 ;
      RECT 15.020 0.275 15.220 0.995 ;
      RECT 17.420 0.275 17.620 2.540 ;
      RECT 1.100 0.485 1.300 2.835 ;
      RECT 1.580 0.485 1.780 1.205 ;
      RECT 3.500 0.485 3.700 1.205 ;
      RECT 3.980 0.485 4.180 1.405 ;
      RECT 4.460 0.485 4.660 2.835 ;
      RECT 5.900 0.485 6.100 2.835 ;
      RECT 6.380 0.485 6.580 1.205 ;
      RECT 6.860 0.485 7.060 1.405 ;
      RECT 7.820 0.485 8.020 1.405 ;
      RECT 10.700 0.485 10.900 1.205 ;
      RECT 11.660 0.485 11.860 1.205 ;
      RECT 12.140 0.485 12.340 1.405 ;
      RECT 13.100 0.485 13.300 1.405 ;
      RECT 14.540 0.485 14.740 1.205 ;
      RECT 15.500 0.485 15.700 1.405 ;
      RECT 17.900 1.175 18.100 2.540 ;
      RECT 3.020 1.535 3.220 2.255 ;
      RECT 8.300 1.535 8.500 2.255 ;
      RECT 9.740 1.535 9.940 2.255 ;
      RECT 13.580 1.535 13.780 2.255 ;
      RECT 15.020 1.535 15.220 2.255 ;
      RECT 1.580 1.845 1.780 2.565 ;
      RECT 3.500 1.845 3.700 2.565 ;
      RECT 3.980 1.845 4.180 2.665 ;
      RECT 6.380 1.845 6.580 2.565 ;
      RECT 6.860 1.845 7.060 2.665 ;
      RECT 7.820 1.845 8.020 2.665 ;
      RECT 10.700 1.845 10.900 2.565 ;
      RECT 11.660 1.845 11.860 2.565 ;
      RECT 12.140 1.845 12.340 2.665 ;
      RECT 13.100 1.845 13.300 2.665 ;
      RECT 14.540 1.845 14.740 2.565 ;
      RECT 15.500 1.845 15.700 2.665 ;
    LAYER Metal3 ;
      RECT 2.975 0.320 8.545 0.520 ;
      RECT 9.695 0.320 13.825 0.520 ;
      RECT 14.975 0.320 17.665 0.520 ;
      RECT 1.535 0.740 3.745 0.940 ;
      RECT 6.335 0.740 10.945 0.940 ;
      RECT 11.615 0.740 14.785 0.940 ;
      RECT 3.935 1.160 7.105 1.360 ;
      RECT 7.775 1.160 12.385 1.360 ;
      RECT 13.055 1.160 15.745 1.360 ;
      RECT 2.975 1.580 8.545 1.780 ;
      RECT 9.695 1.580 13.825 1.780 ;
      RECT 14.975 1.580 18.145 1.780 ;
      RECT 1.535 2.000 3.745 2.200 ;
      RECT 6.335 2.000 10.945 2.200 ;
      RECT 11.615 2.000 14.785 2.200 ;
      RECT 3.935 2.420 7.105 2.620 ;
      RECT 7.775 2.420 12.385 2.620 ;
      RECT 13.055 2.420 15.745 2.620 ;
  END
END cot_th35_1

END LIBRARY

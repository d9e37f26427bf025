VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO pin_access_blocked
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN pin_access_blocked 0 0 ;
  SIZE 1.920 BY 2.940 ;
  SYMMETRY X Y ;
  SITE cotally7t ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.400 1.100 0.560 1.840 ;
    END
  END A
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.360 0.330 1.520 2.610 ;
    END
  END Y
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 2.790 1.920 3.090 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.150 1.920 0.150 ;
    END
  END VSS
  OBS
    LAYER Metal2 ;
      RECT 0.100 0.800 0.860 2.140 ;
  END
END pin_access_blocked

END LIBRARY

# mos_mirror_nmos_follower_load
# written by the gavbias generator (python3 -m gavbias build), do not edit
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO mos_mirror_nmos_follower_load
  CLASS BLOCK ;
  FOREIGN mos_mirror_nmos_follower_load 0 0 ;
  ORIGIN 0 0 ;
  SIZE 36.340 BY 8.500 ;
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
        RECT 0.030 0.030 36.310 0.630 ;
    END
  END VSS
  PIN D1
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 6.665 2.050 29.675 2.650 ;
    END
  END D1
  PIN G1
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 6.665 3.050 29.675 3.650 ;
    END
  END G1
  PIN S
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 6.665 4.050 29.675 4.650 ;
    END
  END S
  PIN D2
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 6.665 5.050 29.675 5.650 ;
    END
  END D2
  PIN G2
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 6.665 6.050 29.675 6.650 ;
    END
  END G2
  OBS
      LAYER Metal1 ;
        RECT 0.030 0.630 0.630 1.630 ;
        RECT 0.030 1.630 35.710 2.170 ;
        RECT 0.030 2.170 0.630 7.870 ;
        RECT 0.030 7.870 35.710 8.470 ;
        RECT 1.630 6.550 6.310 6.870 ;
        RECT 1.700 2.170 1.860 6.550 ;
        RECT 6.080 2.170 6.240 6.550 ;
        RECT 6.665 6.550 11.990 6.870 ;
        RECT 7.305 2.350 7.615 6.350 ;
        RECT 11.685 2.350 11.995 6.350 ;
        RECT 12.985 2.350 13.295 6.350 ;
        RECT 12.990 6.550 23.350 6.870 ;
        RECT 17.365 2.350 17.675 6.350 ;
        RECT 18.665 2.350 18.975 6.350 ;
        RECT 23.045 2.350 23.355 6.350 ;
        RECT 24.345 2.350 24.655 6.350 ;
        RECT 24.350 6.550 29.675 6.870 ;
        RECT 28.725 2.350 29.035 6.350 ;
        RECT 30.030 6.550 34.710 6.870 ;
        RECT 30.100 2.170 30.260 6.550 ;
        RECT 34.480 2.170 34.640 6.550 ;
        RECT 35.710 0.630 36.310 8.470 ;
      LAYER Metal2 ;
        RECT 6.665 2.050 6.955 6.870 ;
        RECT 7.315 2.050 7.605 6.650 ;
        RECT 11.695 2.050 11.985 6.650 ;
        RECT 12.995 2.050 13.285 6.650 ;
        RECT 17.375 2.050 17.665 6.650 ;
        RECT 18.025 2.050 18.315 6.870 ;
        RECT 18.675 2.050 18.965 6.650 ;
        RECT 23.055 2.050 23.345 6.650 ;
        RECT 24.355 2.050 24.645 6.650 ;
        RECT 28.735 2.050 29.025 6.650 ;
        RECT 29.385 2.050 29.675 6.870 ;
  END
END mos_mirror_nmos_follower_load

END LIBRARY

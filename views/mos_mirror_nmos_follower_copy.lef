# mos_mirror_nmos_follower_copy
# written by the gavbias generator (python3 -m gavbias build), do not edit
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO mos_mirror_nmos_follower_copy
  CLASS BLOCK ;
  FOREIGN mos_mirror_nmos_follower_copy 0 0 ;
  ORIGIN 0 0 ;
  SIZE 36.340 BY 7.860 ;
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
        RECT 6.665 1.630 29.675 2.230 ;
    END
  END D1
  PIN G1
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 6.665 2.630 29.675 3.230 ;
    END
  END G1
  PIN S
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 6.665 3.630 29.675 4.230 ;
    END
  END S
  PIN D2
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 6.665 4.630 29.675 5.230 ;
    END
  END D2
  PIN G2
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 6.665 5.630 29.675 6.230 ;
    END
  END G2
  OBS
      LAYER Metal1 ;
        RECT 0.030 0.630 0.630 2.210 ;
        RECT 0.030 2.210 35.710 2.750 ;
        RECT 0.030 2.750 0.630 7.230 ;
        RECT 0.030 7.230 35.710 7.830 ;
        RECT 1.630 5.130 6.310 5.450 ;
        RECT 1.700 2.750 1.860 5.130 ;
        RECT 6.080 2.750 6.240 5.130 ;
        RECT 6.665 5.130 11.990 5.450 ;
        RECT 7.305 2.930 7.615 4.930 ;
        RECT 11.685 2.930 11.995 4.930 ;
        RECT 12.985 2.930 13.295 4.930 ;
        RECT 12.990 5.130 23.350 5.450 ;
        RECT 17.365 2.930 17.675 4.930 ;
        RECT 18.665 2.930 18.975 4.930 ;
        RECT 23.045 2.930 23.355 4.930 ;
        RECT 24.345 2.930 24.655 4.930 ;
        RECT 24.350 5.130 29.675 5.450 ;
        RECT 28.725 2.930 29.035 4.930 ;
        RECT 30.030 5.130 34.710 5.450 ;
        RECT 30.100 2.750 30.260 5.130 ;
        RECT 34.480 2.750 34.640 5.130 ;
        RECT 35.710 0.630 36.310 7.830 ;
      LAYER Metal2 ;
        RECT 6.665 1.630 6.955 6.230 ;
        RECT 7.315 1.630 7.605 6.230 ;
        RECT 11.695 1.630 11.985 6.230 ;
        RECT 12.995 1.630 13.285 6.230 ;
        RECT 17.375 1.630 17.665 6.230 ;
        RECT 18.025 1.630 18.315 6.230 ;
        RECT 18.675 1.630 18.965 6.230 ;
        RECT 23.055 1.630 23.345 6.230 ;
        RECT 24.355 1.630 24.645 6.230 ;
        RECT 28.735 1.630 29.025 6.230 ;
        RECT 29.385 1.630 29.675 6.230 ;
  END
END mos_mirror_nmos_follower_copy

END LIBRARY

# mos_mirror_nmos_reference_input
# written by the gavbias generator (python3 -m gavbias build), do not edit
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO mos_mirror_nmos_reference_input
  CLASS BLOCK ;
  FOREIGN mos_mirror_nmos_reference_input 0 0 ;
  ORIGIN 0 0 ;
  SIZE 47.680 BY 8.500 ;
  PIN B
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.030 0.030 47.650 0.630 ;
    END
  END B
  PIN D
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 13.315 3.050 35.015 3.650 ;
    END
  END D
  PIN G
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 13.315 4.050 35.015 4.650 ;
    END
  END G
  PIN S
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 13.315 5.050 35.015 5.650 ;
    END
  END S
  OBS
      LAYER Metal1 ;
        RECT 0.030 0.630 0.630 1.630 ;
        RECT 0.030 1.630 47.050 2.170 ;
        RECT 0.030 2.170 0.630 7.870 ;
        RECT 0.030 7.870 47.050 8.470 ;
        RECT 1.630 6.550 12.310 6.870 ;
        RECT 1.700 2.170 1.860 6.550 ;
        RECT 12.080 2.170 12.240 6.550 ;
        RECT 13.305 2.350 13.615 6.350 ;
        RECT 13.310 6.550 35.015 6.870 ;
        RECT 23.685 2.350 23.995 6.350 ;
        RECT 34.065 2.350 34.375 6.350 ;
        RECT 35.370 6.550 46.050 6.870 ;
        RECT 35.440 2.170 35.600 6.550 ;
        RECT 45.820 2.170 45.980 6.550 ;
        RECT 47.050 0.630 47.650 8.470 ;
      LAYER Metal2 ;
        RECT 13.315 2.350 13.605 6.350 ;
        RECT 23.695 2.350 23.985 6.350 ;
        RECT 34.075 2.350 34.365 6.350 ;
        RECT 34.725 3.050 35.015 6.870 ;
  END
END mos_mirror_nmos_reference_input

END LIBRARY

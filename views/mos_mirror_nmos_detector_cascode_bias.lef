# mos_mirror_nmos_detector_cascode_bias
# written by the gavbias generator (python3 -m gavbias build), do not edit
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO mos_mirror_nmos_detector_cascode_bias
  CLASS BLOCK ;
  FOREIGN mos_mirror_nmos_detector_cascode_bias 0 0 ;
  ORIGIN 0 0 ;
  SIZE 19.300 BY 6.030 ;
  PIN B
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.030 0.030 19.270 0.630 ;
    END
  END B
  PIN D
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 7.315 1.800 12.635 2.400 ;
    END
  END D
  PIN G
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 7.315 2.800 12.635 3.400 ;
    END
  END G
  PIN S
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 7.315 3.800 12.635 4.400 ;
    END
  END S
  OBS
      LAYER Metal1 ;
        RECT 0.030 0.630 0.630 1.630 ;
        RECT 0.030 1.630 18.670 2.170 ;
        RECT 0.030 2.170 0.630 5.400 ;
        RECT 0.030 5.400 18.670 6.000 ;
        RECT 1.630 4.050 6.310 4.370 ;
        RECT 1.700 2.170 1.860 4.050 ;
        RECT 6.080 2.170 6.240 4.050 ;
        RECT 7.305 2.350 7.615 3.850 ;
        RECT 7.310 4.050 12.635 4.370 ;
        RECT 11.685 2.350 11.995 3.850 ;
        RECT 12.990 4.050 17.670 4.370 ;
        RECT 13.060 2.170 13.220 4.050 ;
        RECT 17.440 2.170 17.600 4.050 ;
        RECT 18.670 0.630 19.270 6.000 ;
      LAYER Metal2 ;
        RECT 7.315 1.800 7.605 4.400 ;
        RECT 11.695 1.800 11.985 4.400 ;
        RECT 12.345 1.800 12.635 4.400 ;
  END
END mos_mirror_nmos_detector_cascode_bias

END LIBRARY

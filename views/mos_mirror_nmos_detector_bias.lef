# mos_mirror_nmos_detector_bias
# written by the gavbias generator (python3 -m gavbias build), do not edit
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO mos_mirror_nmos_detector_bias
  CLASS BLOCK ;
  FOREIGN mos_mirror_nmos_detector_bias 0 0 ;
  ORIGIN 0 0 ;
  SIZE 13.300 BY 7.000 ;
  PIN B
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.030 0.030 13.270 0.630 ;
    END
  END B
  PIN D
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 5.315 2.300 8.635 2.900 ;
    END
  END D
  PIN G
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 5.315 3.300 8.635 3.900 ;
    END
  END G
  PIN S
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 5.315 4.300 8.635 4.900 ;
    END
  END S
  OBS
      LAYER Metal1 ;
        RECT 0.030 0.630 0.630 1.630 ;
        RECT 0.030 1.630 12.670 2.170 ;
        RECT 0.030 2.170 0.630 6.370 ;
        RECT 0.030 6.370 12.670 6.970 ;
        RECT 1.630 5.050 4.310 5.370 ;
        RECT 1.700 2.170 1.860 5.050 ;
        RECT 4.080 2.170 4.240 5.050 ;
        RECT 5.305 2.350 5.615 4.850 ;
        RECT 5.310 5.050 8.635 5.370 ;
        RECT 7.685 2.350 7.995 4.850 ;
        RECT 8.990 5.050 11.670 5.370 ;
        RECT 9.060 2.170 9.220 5.050 ;
        RECT 11.440 2.170 11.600 5.050 ;
        RECT 12.670 0.630 13.270 6.970 ;
      LAYER Metal2 ;
        RECT 5.315 2.300 5.605 4.900 ;
        RECT 7.695 2.300 7.985 4.900 ;
        RECT 8.345 2.300 8.635 5.370 ;
  END
END mos_mirror_nmos_detector_bias

END LIBRARY

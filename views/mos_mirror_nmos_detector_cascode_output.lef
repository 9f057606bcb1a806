# mos_mirror_nmos_detector_cascode_output
# written by the gavbias generator (python3 -m gavbias build), do not edit
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO mos_mirror_nmos_detector_cascode_output
  CLASS BLOCK ;
  FOREIGN mos_mirror_nmos_detector_cascode_output 0 0 ;
  ORIGIN 0 0 ;
  SIZE 20.440 BY 14.500 ;
  PIN B
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.030 0.030 20.410 0.630 ;
    END
  END B
  PIN D
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 5.315 6.050 15.775 6.650 ;
    END
  END D
  PIN G
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 5.315 7.050 15.775 7.650 ;
    END
  END G
  PIN S
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 5.315 8.050 15.775 8.650 ;
    END
  END S
  OBS
      LAYER Metal1 ;
        RECT 0.030 0.630 0.630 1.630 ;
        RECT 0.030 1.630 19.810 2.170 ;
        RECT 0.030 2.170 0.630 13.870 ;
        RECT 0.030 13.870 19.810 14.470 ;
        RECT 1.630 12.550 4.310 12.870 ;
        RECT 1.700 2.170 1.860 12.550 ;
        RECT 4.080 2.170 4.240 12.550 ;
        RECT 5.305 2.350 5.615 12.350 ;
        RECT 5.310 12.550 15.775 12.870 ;
        RECT 7.685 2.350 7.995 12.350 ;
        RECT 10.065 2.350 10.375 12.350 ;
        RECT 12.445 2.350 12.755 12.350 ;
        RECT 14.825 2.350 15.135 12.350 ;
        RECT 16.130 12.550 18.810 12.870 ;
        RECT 16.200 2.170 16.360 12.550 ;
        RECT 18.580 2.170 18.740 12.550 ;
        RECT 19.810 0.630 20.410 14.470 ;
      LAYER Metal2 ;
        RECT 5.315 2.350 5.605 12.350 ;
        RECT 7.695 2.350 7.985 12.350 ;
        RECT 10.075 2.350 10.365 12.350 ;
        RECT 12.455 2.350 12.745 12.350 ;
        RECT 14.835 2.350 15.125 12.350 ;
        RECT 15.485 6.050 15.775 12.870 ;
  END
END mos_mirror_nmos_detector_cascode_output

END LIBRARY

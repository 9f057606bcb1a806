# mos_mirror_nmos_detector_cascode_input
# written by the gavbias generator (python3 -m gavbias build), do not edit
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO mos_mirror_nmos_detector_cascode_input
  CLASS BLOCK ;
  FOREIGN mos_mirror_nmos_detector_cascode_input 0 0 ;
  ORIGIN 0 0 ;
  SIZE 25.200 BY 14.500 ;
  PIN B
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.030 0.030 25.170 0.630 ;
    END
  END B
  PIN D
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 5.315 6.050 20.535 6.650 ;
    END
  END D
  PIN G
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 5.315 7.050 20.535 7.650 ;
    END
  END G
  PIN S
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 5.315 8.050 20.535 8.650 ;
    END
  END S
  OBS
      LAYER Metal1 ;
        RECT 0.030 0.630 0.630 1.630 ;
        RECT 0.030 1.630 24.570 2.170 ;
        RECT 0.030 2.170 0.630 13.870 ;
        RECT 0.030 13.870 24.570 14.470 ;
        RECT 1.630 12.550 4.310 12.870 ;
        RECT 1.700 2.170 1.860 12.550 ;
        RECT 4.080 2.170 4.240 12.550 ;
        RECT 5.305 2.350 5.615 12.350 ;
        RECT 5.310 12.550 20.535 12.870 ;
        RECT 7.685 2.350 7.995 12.350 ;
        RECT 10.065 2.350 10.375 12.350 ;
        RECT 12.445 2.350 12.755 12.350 ;
        RECT 14.825 2.350 15.135 12.350 ;
        RECT 17.205 2.350 17.515 12.350 ;
        RECT 19.585 2.350 19.895 12.350 ;
        RECT 20.890 12.550 23.570 12.870 ;
        RECT 20.960 2.170 21.120 12.550 ;
        RECT 23.340 2.170 23.500 12.550 ;
        RECT 24.570 0.630 25.170 14.470 ;
      LAYER Metal2 ;
        RECT 5.315 2.350 5.605 12.350 ;
        RECT 7.695 2.350 7.985 12.350 ;
        RECT 10.075 2.350 10.365 12.350 ;
        RECT 12.455 2.350 12.745 12.350 ;
        RECT 14.835 2.350 15.125 12.350 ;
        RECT 17.215 2.350 17.505 12.350 ;
        RECT 19.595 2.350 19.885 12.350 ;
        RECT 20.245 6.050 20.535 12.870 ;
  END
END mos_mirror_nmos_detector_cascode_input

END LIBRARY

# mos_mirror_pmos_detector_cascode_load
# written by the gavbias generator (python3 -m gavbias build), do not edit
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO mos_mirror_pmos_detector_cascode_load
  CLASS BLOCK ;
  FOREIGN mos_mirror_pmos_detector_cascode_load 0 0 ;
  ORIGIN 0 0 ;
  SIZE 10.860 BY 7.060 ;
  PIN B
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.310 0.310 10.550 0.910 ;
    END
  END B
  PIN D
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 4.405 2.330 7.105 2.930 ;
    END
  END D
  PIN G
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 4.405 3.330 7.105 3.930 ;
    END
  END G
  PIN S
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 4.405 4.330 7.105 4.930 ;
    END
  END S
  OBS
      LAYER Metal1 ;
        RECT 0.310 0.910 0.910 1.910 ;
        RECT 0.310 1.910 9.950 2.450 ;
        RECT 0.310 2.450 0.910 6.150 ;
        RECT 0.310 6.150 9.950 6.750 ;
        RECT 2.220 4.830 3.400 5.150 ;
        RECT 2.290 2.450 2.450 4.830 ;
        RECT 3.170 2.450 3.330 4.830 ;
        RECT 4.395 2.630 4.705 4.630 ;
        RECT 4.400 4.830 7.105 5.150 ;
        RECT 5.275 2.630 5.585 4.630 ;
        RECT 6.155 2.630 6.465 4.630 ;
        RECT 7.460 4.830 8.640 5.150 ;
        RECT 7.530 2.450 7.690 4.830 ;
        RECT 8.410 2.450 8.570 4.830 ;
        RECT 9.950 0.910 10.550 6.750 ;
      LAYER Metal2 ;
        RECT 4.405 2.330 4.695 4.930 ;
        RECT 5.285 2.330 5.575 4.930 ;
        RECT 6.165 2.330 6.455 4.930 ;
        RECT 6.815 2.330 7.105 5.150 ;
  END
END mos_mirror_pmos_detector_cascode_load

END LIBRARY

# mos_mirror_pmos_reference_floor
# written by the gavbias generator (python3 -m gavbias build), do not edit
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO mos_mirror_pmos_reference_floor
  CLASS BLOCK ;
  FOREIGN mos_mirror_pmos_reference_floor 0 0 ;
  ORIGIN 0 0 ;
  SIZE 39.620 BY 15.060 ;
  PIN B
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.310 0.310 39.310 0.910 ;
    END
  END B
  PIN D
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 8.905 6.330 31.365 6.930 ;
    END
  END D
  PIN G
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 8.905 7.330 31.365 7.930 ;
    END
  END G
  PIN S
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 8.905 8.330 31.365 8.930 ;
    END
  END S
  OBS
      LAYER Metal1 ;
        RECT 0.310 0.910 0.910 1.910 ;
        RECT 0.310 1.910 38.710 2.450 ;
        RECT 0.310 2.450 0.910 14.150 ;
        RECT 0.310 14.150 38.710 14.750 ;
        RECT 2.220 12.830 7.900 13.150 ;
        RECT 2.290 2.450 2.450 12.830 ;
        RECT 7.670 2.450 7.830 12.830 ;
        RECT 8.895 2.630 9.205 12.630 ;
        RECT 8.900 12.830 31.365 13.150 ;
        RECT 14.275 2.630 14.585 12.630 ;
        RECT 19.655 2.630 19.965 12.630 ;
        RECT 25.035 2.630 25.345 12.630 ;
        RECT 30.415 2.630 30.725 12.630 ;
        RECT 31.720 12.830 37.400 13.150 ;
        RECT 31.790 2.450 31.950 12.830 ;
        RECT 37.170 2.450 37.330 12.830 ;
        RECT 38.710 0.910 39.310 14.750 ;
      LAYER Metal2 ;
        RECT 8.905 2.630 9.195 12.630 ;
        RECT 14.285 2.630 14.575 12.630 ;
        RECT 19.665 2.630 19.955 12.630 ;
        RECT 25.045 2.630 25.335 12.630 ;
        RECT 30.425 2.630 30.715 12.630 ;
        RECT 31.075 6.330 31.365 13.150 ;
  END
END mos_mirror_pmos_reference_floor

END LIBRARY

# mos_mirror_pmos_reference_twin
# written by the gavbias generator (python3 -m gavbias build), do not edit
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO mos_mirror_pmos_reference_twin
  CLASS BLOCK ;
  FOREIGN mos_mirror_pmos_reference_twin 0 0 ;
  ORIGIN 0 0 ;
  SIZE 50.380 BY 15.060 ;
  PIN B
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.310 0.310 50.070 0.910 ;
    END
  END B
  PIN D
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 8.905 6.330 42.125 6.930 ;
    END
  END D
  PIN G
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 8.905 7.330 42.125 7.930 ;
    END
  END G
  PIN S
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 8.905 8.330 42.125 8.930 ;
    END
  END S
  OBS
      LAYER Metal1 ;
        RECT 0.310 0.910 0.910 1.910 ;
        RECT 0.310 1.910 49.470 2.450 ;
        RECT 0.310 2.450 0.910 14.150 ;
        RECT 0.310 14.150 49.470 14.750 ;
        RECT 2.220 12.830 7.900 13.150 ;
        RECT 2.290 2.450 2.450 12.830 ;
        RECT 7.670 2.450 7.830 12.830 ;
        RECT 8.895 2.630 9.205 12.630 ;
        RECT 8.900 12.830 42.125 13.150 ;
        RECT 14.275 2.630 14.585 12.630 ;
        RECT 19.655 2.630 19.965 12.630 ;
        RECT 25.035 2.630 25.345 12.630 ;
        RECT 30.415 2.630 30.725 12.630 ;
        RECT 35.795 2.630 36.105 12.630 ;
        RECT 41.175 2.630 41.485 12.630 ;
        RECT 42.480 12.830 48.160 13.150 ;
        RECT 42.550 2.450 42.710 12.830 ;
        RECT 47.930 2.450 48.090 12.830 ;
        RECT 49.470 0.910 50.070 14.750 ;
      LAYER Metal2 ;
        RECT 8.905 2.630 9.195 12.630 ;
        RECT 14.285 2.630 14.575 12.630 ;
        RECT 19.665 2.630 19.955 12.630 ;
        RECT 25.045 2.630 25.335 12.630 ;
        RECT 30.425 2.630 30.715 12.630 ;
        RECT 35.805 2.630 36.095 12.630 ;
        RECT 41.185 2.630 41.475 12.630 ;
        RECT 41.835 6.330 42.125 13.150 ;
  END
END mos_mirror_pmos_reference_twin

END LIBRARY

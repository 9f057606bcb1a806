# mos_mirror_pmos_reference_core
# written by the gavbias generator (python3 -m gavbias build), do not edit
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO mos_mirror_pmos_reference_core
  CLASS BLOCK ;
  FOREIGN mos_mirror_pmos_reference_core 0 0 ;
  ORIGIN 0 0 ;
  SIZE 77.280 BY 15.060 ;
  PIN B
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.310 0.310 76.970 0.910 ;
    END
  END B
  PIN D
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 8.905 6.330 69.025 6.930 ;
    END
  END D
  PIN G
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 8.905 7.330 69.025 7.930 ;
    END
  END G
  PIN S
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 8.905 8.330 69.025 8.930 ;
    END
  END S
  OBS
      LAYER Metal1 ;
        RECT 0.310 0.910 0.910 1.910 ;
        RECT 0.310 1.910 76.370 2.450 ;
        RECT 0.310 2.450 0.910 14.150 ;
        RECT 0.310 14.150 76.370 14.750 ;
        RECT 2.220 12.830 7.900 13.150 ;
        RECT 2.290 2.450 2.450 12.830 ;
        RECT 7.670 2.450 7.830 12.830 ;
        RECT 8.895 2.630 9.205 12.630 ;
        RECT 8.900 12.830 69.025 13.150 ;
        RECT 14.275 2.630 14.585 12.630 ;
        RECT 19.655 2.630 19.965 12.630 ;
        RECT 25.035 2.630 25.345 12.630 ;
        RECT 30.415 2.630 30.725 12.630 ;
        RECT 35.795 2.630 36.105 12.630 ;
        RECT 41.175 2.630 41.485 12.630 ;
        RECT 46.555 2.630 46.865 12.630 ;
        RECT 51.935 2.630 52.245 12.630 ;
        RECT 57.315 2.630 57.625 12.630 ;
        RECT 62.695 2.630 63.005 12.630 ;
        RECT 68.075 2.630 68.385 12.630 ;
        RECT 69.380 12.830 75.060 13.150 ;
        RECT 69.450 2.450 69.610 12.830 ;
        RECT 74.830 2.450 74.990 12.830 ;
        RECT 76.370 0.910 76.970 14.750 ;
      LAYER Metal2 ;
        RECT 8.905 2.630 9.195 12.630 ;
        RECT 14.285 2.630 14.575 12.630 ;
        RECT 19.665 2.630 19.955 12.630 ;
        RECT 25.045 2.630 25.335 12.630 ;
        RECT 30.425 2.630 30.715 12.630 ;
        RECT 35.805 2.630 36.095 12.630 ;
        RECT 41.185 2.630 41.475 12.630 ;
        RECT 46.565 2.630 46.855 12.630 ;
        RECT 51.945 2.630 52.235 12.630 ;
        RECT 57.325 2.630 57.615 12.630 ;
        RECT 62.705 2.630 62.995 12.630 ;
        RECT 68.085 2.630 68.375 12.630 ;
        RECT 68.735 6.330 69.025 13.150 ;
  END
END mos_mirror_pmos_reference_core

END LIBRARY

# mos_mirror_pmos_follower_limit
# written by the gavbias generator (python3 -m gavbias build), do not edit
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO mos_mirror_pmos_follower_limit
  CLASS BLOCK ;
  FOREIGN mos_mirror_pmos_follower_limit 0 0 ;
  ORIGIN 0 0 ;
  SIZE 23.900 BY 7.060 ;
  PIN B
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.310 0.310 23.590 0.910 ;
    END
  END B
  PIN D
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 4.905 2.330 19.645 2.930 ;
    END
  END D
  PIN G
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 4.905 3.330 19.645 3.930 ;
    END
  END G
  PIN S
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 4.905 4.330 19.645 4.930 ;
    END
  END S
  OBS
      LAYER Metal1 ;
        RECT 0.310 0.910 0.910 1.910 ;
        RECT 0.310 1.910 22.990 2.450 ;
        RECT 0.310 2.450 0.910 6.150 ;
        RECT 0.310 6.150 22.990 6.750 ;
        RECT 2.220 4.830 3.900 5.150 ;
        RECT 2.290 2.450 2.450 4.830 ;
        RECT 3.670 2.450 3.830 4.830 ;
        RECT 4.895 2.630 5.205 4.630 ;
        RECT 4.900 4.830 19.645 5.150 ;
        RECT 6.275 2.630 6.585 4.630 ;
        RECT 7.655 2.630 7.965 4.630 ;
        RECT 9.035 2.630 9.345 4.630 ;
        RECT 10.415 2.630 10.725 4.630 ;
        RECT 11.795 2.630 12.105 4.630 ;
        RECT 13.175 2.630 13.485 4.630 ;
        RECT 14.555 2.630 14.865 4.630 ;
        RECT 15.935 2.630 16.245 4.630 ;
        RECT 17.315 2.630 17.625 4.630 ;
        RECT 18.695 2.630 19.005 4.630 ;
        RECT 20.000 4.830 21.680 5.150 ;
        RECT 20.070 2.450 20.230 4.830 ;
        RECT 21.450 2.450 21.610 4.830 ;
        RECT 22.990 0.910 23.590 6.750 ;
      LAYER Metal2 ;
        RECT 4.905 2.330 5.195 4.930 ;
        RECT 6.285 2.330 6.575 4.930 ;
        RECT 7.665 2.330 7.955 4.930 ;
        RECT 9.045 2.330 9.335 4.930 ;
        RECT 10.425 2.330 10.715 4.930 ;
        RECT 11.805 2.330 12.095 4.930 ;
        RECT 13.185 2.330 13.475 4.930 ;
        RECT 14.565 2.330 14.855 4.930 ;
        RECT 15.945 2.330 16.235 4.930 ;
        RECT 17.325 2.330 17.615 4.930 ;
        RECT 18.705 2.330 18.995 4.930 ;
        RECT 19.355 2.330 19.645 5.150 ;
  END
END mos_mirror_pmos_follower_limit

END LIBRARY

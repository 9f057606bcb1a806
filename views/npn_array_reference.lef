# npn_array_reference
# written by the gavbias generator (python3 -m gavbias build), do not edit
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO npn_array_reference
  CLASS BLOCK ;
  FOREIGN npn_array_reference 0 0 ;
  ORIGIN 0 0 ;
  SIZE 26.960 BY 35.390 ;
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
        RECT 0.030 0.030 26.930 0.630 ;
    END
  END VSS
  PIN C1
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 11.955 23.050 13.805 23.650 ;
    END
  END C1
  PIN B1
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 11.905 11.740 13.855 12.340 ;
    END
  END B1
  PIN C2
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 1.630 10.540 2.230 33.760 ;
    END
  END C2
  PIN B2
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 24.730 1.630 25.330 24.850 ;
    END
  END B2
  PIN E
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 23.530 5.375 24.130 29.550 ;
    END
  END E
  OBS
      LAYER Metal1 ;
        RECT 0.030 0.630 0.630 34.760 ;
        RECT 0.030 34.760 26.930 35.360 ;
        RECT 5.205 1.630 7.155 5.140 ;
        RECT 5.205 12.940 7.155 16.450 ;
        RECT 5.205 24.250 7.155 27.760 ;
        RECT 5.255 7.170 7.105 11.140 ;
        RECT 5.255 18.480 7.105 22.450 ;
        RECT 5.255 29.790 7.105 33.760 ;
        RECT 5.830 5.375 6.530 6.930 ;
        RECT 5.830 16.685 6.530 18.240 ;
        RECT 5.830 27.995 6.530 29.550 ;
        RECT 11.905 1.630 13.855 5.140 ;
        RECT 11.905 11.740 13.855 16.450 ;
        RECT 11.905 24.250 13.855 27.760 ;
        RECT 11.955 7.170 13.805 11.140 ;
        RECT 11.955 18.480 13.805 23.650 ;
        RECT 11.955 29.790 13.805 33.760 ;
        RECT 12.530 5.375 13.230 6.930 ;
        RECT 12.530 16.685 13.230 18.240 ;
        RECT 12.530 27.995 13.230 29.550 ;
        RECT 18.605 1.630 20.555 5.140 ;
        RECT 18.605 12.940 20.555 16.450 ;
        RECT 18.605 24.250 20.555 27.760 ;
        RECT 18.655 7.170 20.505 11.140 ;
        RECT 18.655 18.480 20.505 22.450 ;
        RECT 18.655 29.790 20.505 33.760 ;
        RECT 19.230 5.375 19.930 6.930 ;
        RECT 19.230 16.685 19.930 18.240 ;
        RECT 19.230 27.995 19.930 29.550 ;
        RECT 26.330 0.630 26.930 34.760 ;
      LAYER Metal2 ;
        RECT 2.230 10.540 20.505 11.140 ;
        RECT 2.230 21.850 20.505 22.450 ;
        RECT 2.230 33.160 20.505 33.760 ;
        RECT 5.205 1.630 24.730 2.230 ;
        RECT 5.205 12.940 24.730 13.540 ;
        RECT 5.205 24.250 24.730 24.850 ;
        RECT 5.255 5.375 7.105 6.930 ;
        RECT 5.255 16.685 7.105 18.240 ;
        RECT 5.255 27.995 7.105 29.550 ;
        RECT 11.955 5.375 13.805 6.930 ;
        RECT 11.955 16.685 13.805 18.240 ;
        RECT 11.955 27.995 13.805 29.550 ;
        RECT 18.655 5.375 20.505 6.930 ;
        RECT 18.655 16.685 20.505 18.240 ;
        RECT 18.655 27.995 20.505 29.550 ;
      LAYER Metal3 ;
        RECT 5.255 5.375 23.530 6.930 ;
        RECT 5.255 16.685 23.530 18.240 ;
        RECT 5.255 27.995 23.530 29.550 ;
  END
END npn_array_reference

END LIBRARY

# npn_array_detector
# written by the gavbias generator (python3 -m gavbias build), do not edit
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO npn_array_detector
  CLASS BLOCK ;
  FOREIGN npn_array_detector 0 0 ;
  ORIGIN 0 0 ;
  SIZE 9.960 BY 20.490 ;
  PIN C
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 4.055 16.860 5.905 18.860 ;
    END
  END C
  PIN B
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 4.005 6.550 5.955 8.550 ;
    END
  END B
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
        RECT 0.030 0.030 9.930 0.630 ;
    END
  END VSS
  PIN E
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 4.230 1.630 5.730 3.630 ;
    END
  END E
  OBS
      LAYER Metal1 ;
        RECT 0.030 0.630 0.630 19.860 ;
        RECT 0.030 19.860 9.930 20.460 ;
        RECT 3.000 4.410 6.960 4.710 ;
        RECT 3.000 5.470 6.960 5.770 ;
        RECT 4.005 8.550 5.955 11.460 ;
        RECT 4.055 13.490 5.905 16.860 ;
        RECT 4.630 11.695 5.330 13.250 ;
        RECT 9.330 0.630 9.930 19.860 ;
      LAYER Metal2 ;
        RECT 4.055 11.695 5.905 13.250 ;
        RECT 4.230 3.630 5.730 4.705 ;
        RECT 4.230 5.475 5.730 11.695 ;
  END
END npn_array_detector

END LIBRARY

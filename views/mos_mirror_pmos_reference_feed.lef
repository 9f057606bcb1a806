# mos_mirror_pmos_reference_feed
# written by the gavbias generator (python3 -m gavbias build), do not edit
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO mos_mirror_pmos_reference_feed
  CLASS BLOCK ;
  FOREIGN mos_mirror_pmos_reference_feed 0 0 ;
  ORIGIN 0 0 ;
  SIZE 28.860 BY 15.060 ;
  PIN B
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.310 0.310 28.550 0.910 ;
    END
  END B
  PIN D
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 8.905 6.330 20.605 6.930 ;
    END
  END D
  PIN G
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 8.905 7.330 20.605 7.930 ;
    END
  END G
  PIN S
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 8.905 8.330 20.605 8.930 ;
    END
  END S
  OBS
      LAYER Metal1 ;
        RECT 0.310 0.910 0.910 1.910 ;
        RECT 0.310 1.910 27.950 2.450 ;
        RECT 0.310 2.450 0.910 14.150 ;
        RECT 0.310 14.150 27.950 14.750 ;
        RECT 2.220 12.830 7.900 13.150 ;
        RECT 2.290 2.450 2.450 12.830 ;
        RECT 7.670 2.450 7.830 12.830 ;
        RECT 8.895 2.630 9.205 12.630 ;
        RECT 8.900 12.830 20.605 13.150 ;
        RECT 14.275 2.630 14.585 12.630 ;
        RECT 19.655 2.630 19.965 12.630 ;
        RECT 20.960 12.830 26.640 13.150 ;
        RECT 21.030 2.450 21.190 12.830 ;
        RECT 26.410 2.450 26.570 12.830 ;
        RECT 27.950 0.910 28.550 14.750 ;
      LAYER Metal2 ;
        RECT 8.905 2.630 9.195 12.630 ;
        RECT 14.285 2.630 14.575 12.630 ;
        RECT 19.665 2.630 19.955 12.630 ;
        RECT 20.315 6.330 20.605 13.150 ;
  END
END mos_mirror_pmos_reference_feed

END LIBRARY

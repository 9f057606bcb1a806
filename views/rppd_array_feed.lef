# rppd_array_feed
# written by the gavbias generator (python3 -m gavbias build), do not edit
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO rppd_array_feed
  CLASS BLOCK ;
  FOREIGN rppd_array_feed 0 0 ;
  ORIGIN 0 0 ;
  SIZE 11.660 BY 13.255 ;
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
        RECT 0.030 0.030 11.630 0.630 ;
    END
  END VSS
  PIN RFEED_A
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 4.850 1.630 6.810 3.630 ;
    END
  END RFEED_A
  PIN RFEED_B
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 4.850 9.625 6.810 11.625 ;
    END
  END RFEED_B
  OBS
      LAYER Metal1 ;
        RECT 0.030 0.630 0.630 12.625 ;
        RECT 0.030 12.625 11.630 13.225 ;
        RECT 1.850 0.630 3.810 4.710 ;
        RECT 1.850 8.545 3.810 12.625 ;
        RECT 4.850 1.630 6.810 4.710 ;
        RECT 4.850 8.545 6.810 11.625 ;
        RECT 7.850 0.630 9.810 4.710 ;
        RECT 7.850 8.545 9.810 12.625 ;
        RECT 11.030 0.630 11.630 12.625 ;
  END
END rppd_array_feed

END LIBRARY

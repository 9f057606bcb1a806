# rppd_array_termination
# written by the gavbias generator (python3 -m gavbias build), do not edit
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO rppd_array_termination
  CLASS BLOCK ;
  FOREIGN rppd_array_termination 0 0 ;
  ORIGIN 0 0 ;
  SIZE 20.660 BY 14.950 ;
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
        RECT 0.030 0.030 20.630 0.630 ;
    END
  END VSS
  PIN RT_A
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 4.850 1.630 15.810 5.630 ;
    END
  END RT_A
  PIN RT_B
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 4.850 9.320 15.810 13.320 ;
    END
  END RT_B
  OBS
      LAYER Metal1 ;
        RECT 0.030 0.630 0.630 14.320 ;
        RECT 0.030 14.320 20.030 14.920 ;
        RECT 1.850 0.630 3.810 6.710 ;
        RECT 1.850 8.240 3.810 14.320 ;
        RECT 4.850 1.630 6.810 6.710 ;
        RECT 4.850 8.240 6.810 13.320 ;
        RECT 7.850 1.630 9.810 6.710 ;
        RECT 7.850 8.240 9.810 13.320 ;
        RECT 10.850 1.630 12.810 6.710 ;
        RECT 10.850 8.240 12.810 13.320 ;
        RECT 13.850 1.630 15.810 6.710 ;
        RECT 13.850 8.240 15.810 13.320 ;
        RECT 16.850 0.630 18.810 6.710 ;
        RECT 16.850 8.240 18.810 14.320 ;
        RECT 20.030 0.630 20.630 14.920 ;
  END
END rppd_array_termination

END LIBRARY

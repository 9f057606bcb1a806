# rppd_array_follower_zero
# written by the gavbias generator (python3 -m gavbias build), do not edit
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO rppd_array_follower_zero
  CLASS BLOCK ;
  FOREIGN rppd_array_follower_zero 0 0 ;
  ORIGIN 0 0 ;
  SIZE 7.160 BY 10.950 ;
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
        RECT 0.030 0.030 7.130 0.630 ;
    END
  END VSS
  PIN ZERO_A
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 3.350 1.630 3.810 3.630 ;
    END
  END ZERO_A
  PIN ZERO_B
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 3.350 7.320 3.810 9.320 ;
    END
  END ZERO_B
  OBS
      LAYER Metal1 ;
        RECT 0.030 0.630 0.630 10.320 ;
        RECT 0.030 10.320 7.130 10.920 ;
        RECT 1.850 0.630 2.310 4.710 ;
        RECT 1.850 6.240 2.310 10.320 ;
        RECT 3.350 1.630 3.810 4.710 ;
        RECT 3.350 6.240 3.810 9.320 ;
        RECT 4.850 0.630 5.310 4.710 ;
        RECT 4.850 6.240 5.310 10.320 ;
        RECT 6.530 0.630 7.130 10.320 ;
  END
END rppd_array_follower_zero

END LIBRARY

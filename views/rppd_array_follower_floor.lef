# rppd_array_follower_floor
# written by the gavbias generator (python3 -m gavbias build), do not edit
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO rppd_array_follower_floor
  CLASS BLOCK ;
  FOREIGN rppd_array_follower_floor 0 0 ;
  ORIGIN 0 0 ;
  SIZE 8.660 BY 44.315 ;
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
        RECT 0.030 0.030 8.630 0.630 ;
    END
  END VSS
  PIN FLOOR_A
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 3.350 1.630 3.810 3.630 ;
    END
  END FLOOR_A
  PIN FLOOR_B
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 4.850 1.630 5.310 3.630 ;
    END
  END FLOOR_B
  OBS
      LAYER Metal1 ;
        RECT 0.030 0.630 0.630 43.685 ;
        RECT 0.030 43.685 8.630 44.285 ;
        RECT 1.850 0.630 2.310 4.710 ;
        RECT 1.850 39.605 2.310 43.685 ;
        RECT 3.350 1.630 3.810 4.710 ;
        RECT 3.350 39.605 3.810 42.685 ;
        RECT 4.850 1.630 5.310 4.710 ;
        RECT 4.850 39.605 5.310 42.685 ;
        RECT 6.350 0.630 6.810 4.710 ;
        RECT 6.350 39.605 6.810 43.685 ;
        RECT 8.030 0.630 8.630 43.685 ;
      LAYER Metal2 ;
        RECT 3.350 40.685 5.310 42.685 ;
  END
END rppd_array_follower_floor

END LIBRARY

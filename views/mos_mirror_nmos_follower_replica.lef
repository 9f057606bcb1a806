# mos_mirror_nmos_follower_replica
# written by the gavbias generator (python3 -m gavbias build), do not edit
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO mos_mirror_nmos_follower_replica
  CLASS BLOCK ;
  FOREIGN mos_mirror_nmos_follower_replica 0 0 ;
  ORIGIN 0 0 ;
  SIZE 15.340 BY 9.500 ;
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
        RECT 0.030 0.030 15.310 0.630 ;
    END
  END VSS
  PIN D1
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 3.165 2.550 12.175 3.150 ;
    END
  END D1
  PIN G1
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 3.165 3.550 12.175 4.150 ;
    END
  END G1
  PIN S
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 3.165 4.550 12.175 5.150 ;
    END
  END S
  PIN D2
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 3.165 5.550 12.175 6.150 ;
    END
  END D2
  PIN G2
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 3.165 6.550 12.175 7.150 ;
    END
  END G2
  OBS
      LAYER Metal1 ;
        RECT 0.030 0.630 0.630 1.630 ;
        RECT 0.030 1.630 14.710 2.170 ;
        RECT 0.030 2.170 0.630 8.870 ;
        RECT 0.030 8.870 14.710 9.470 ;
        RECT 1.630 7.550 2.810 7.870 ;
        RECT 1.700 2.170 1.860 7.550 ;
        RECT 2.580 2.170 2.740 7.550 ;
        RECT 3.165 7.550 4.990 7.870 ;
        RECT 3.805 2.350 4.115 7.350 ;
        RECT 4.685 2.350 4.995 7.350 ;
        RECT 5.985 2.350 6.295 7.350 ;
        RECT 5.990 7.550 9.350 7.870 ;
        RECT 6.865 2.350 7.175 7.350 ;
        RECT 8.165 2.350 8.475 7.350 ;
        RECT 9.045 2.350 9.355 7.350 ;
        RECT 10.345 2.350 10.655 7.350 ;
        RECT 10.350 7.550 12.175 7.870 ;
        RECT 11.225 2.350 11.535 7.350 ;
        RECT 12.530 7.550 13.710 7.870 ;
        RECT 12.600 2.170 12.760 7.550 ;
        RECT 13.480 2.170 13.640 7.550 ;
        RECT 14.710 0.630 15.310 9.470 ;
      LAYER Metal2 ;
        RECT 3.165 2.550 3.455 7.870 ;
        RECT 3.815 2.350 4.105 7.350 ;
        RECT 4.695 2.350 4.985 7.350 ;
        RECT 5.995 2.350 6.285 7.350 ;
        RECT 6.875 2.350 7.165 7.350 ;
        RECT 7.525 2.550 7.815 7.870 ;
        RECT 8.175 2.350 8.465 7.350 ;
        RECT 9.055 2.350 9.345 7.350 ;
        RECT 10.355 2.350 10.645 7.350 ;
        RECT 11.235 2.350 11.525 7.350 ;
        RECT 11.885 2.550 12.175 7.870 ;
  END
END mos_mirror_nmos_follower_replica

END LIBRARY

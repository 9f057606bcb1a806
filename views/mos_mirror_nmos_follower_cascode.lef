# mos_mirror_nmos_follower_cascode
# written by the gavbias generator (python3 -m gavbias build), do not edit
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO mos_mirror_nmos_follower_cascode
  CLASS BLOCK ;
  FOREIGN mos_mirror_nmos_follower_cascode 0 0 ;
  ORIGIN 0 0 ;
  SIZE 8.800 BY 6.500 ;
  PIN B
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.030 0.030 8.770 0.630 ;
    END
  END B
  PIN D
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 3.815 2.050 5.635 2.650 ;
    END
  END D
  PIN G
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 3.815 3.050 5.635 3.650 ;
    END
  END G
  PIN S
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 3.815 4.050 5.635 4.650 ;
    END
  END S
  OBS
      LAYER Metal1 ;
        RECT 0.030 0.630 0.630 1.630 ;
        RECT 0.030 1.630 8.170 2.170 ;
        RECT 0.030 2.170 0.630 5.870 ;
        RECT 0.030 5.870 8.170 6.470 ;
        RECT 1.630 4.550 2.810 4.870 ;
        RECT 1.700 2.170 1.860 4.550 ;
        RECT 2.580 2.170 2.740 4.550 ;
        RECT 3.805 2.350 4.115 4.350 ;
        RECT 3.810 4.550 5.635 4.870 ;
        RECT 4.685 2.350 4.995 4.350 ;
        RECT 5.990 4.550 7.170 4.870 ;
        RECT 6.060 2.170 6.220 4.550 ;
        RECT 6.940 2.170 7.100 4.550 ;
        RECT 8.170 0.630 8.770 6.470 ;
      LAYER Metal2 ;
        RECT 3.815 2.050 4.105 4.650 ;
        RECT 4.695 2.050 4.985 4.650 ;
        RECT 5.345 2.050 5.635 4.870 ;
  END
END mos_mirror_nmos_follower_cascode

END LIBRARY

# mos_mirror_pmos_follower_boost_in
# written by the gavbias generator (python3 -m gavbias build), do not edit
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO mos_mirror_pmos_follower_boost_in
  CLASS BLOCK ;
  FOREIGN mos_mirror_pmos_follower_boost_in 0 0 ;
  ORIGIN 0 0 ;
  SIZE 9.980 BY 8.560 ;
  PIN B
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.310 0.310 9.670 0.910 ;
    END
  END B
  PIN D
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 4.405 3.080 6.225 3.680 ;
    END
  END D
  PIN G
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 4.405 4.080 6.225 4.680 ;
    END
  END G
  PIN S
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 4.405 5.080 6.225 5.680 ;
    END
  END S
  OBS
      LAYER Metal1 ;
        RECT 0.310 0.910 0.910 1.910 ;
        RECT 0.310 1.910 9.070 2.450 ;
        RECT 0.310 2.450 0.910 7.650 ;
        RECT 0.310 7.650 9.070 8.250 ;
        RECT 2.220 6.330 3.400 6.650 ;
        RECT 2.290 2.450 2.450 6.330 ;
        RECT 3.170 2.450 3.330 6.330 ;
        RECT 4.395 2.630 4.705 6.130 ;
        RECT 4.400 6.330 6.225 6.650 ;
        RECT 5.275 2.630 5.585 6.130 ;
        RECT 6.580 6.330 7.760 6.650 ;
        RECT 6.650 2.450 6.810 6.330 ;
        RECT 7.530 2.450 7.690 6.330 ;
        RECT 9.070 0.910 9.670 8.250 ;
      LAYER Metal2 ;
        RECT 4.405 2.630 4.695 6.130 ;
        RECT 5.285 2.630 5.575 6.130 ;
        RECT 5.935 3.080 6.225 6.650 ;
  END
END mos_mirror_pmos_follower_boost_in

END LIBRARY

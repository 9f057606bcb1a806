# mos_mirror_pmos_follower_limit_ref
# written by the gavbias generator (python3 -m gavbias build), do not edit
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO mos_mirror_pmos_follower_limit_ref
  CLASS BLOCK ;
  FOREIGN mos_mirror_pmos_follower_limit_ref 0 0 ;
  ORIGIN 0 0 ;
  SIZE 11.480 BY 7.060 ;
  PIN B
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.310 0.310 11.170 0.910 ;
    END
  END B
  PIN D
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 4.905 2.330 7.225 2.930 ;
    END
  END D
  PIN G
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 4.905 3.330 7.225 3.930 ;
    END
  END G
  PIN S
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 4.905 4.330 7.225 4.930 ;
    END
  END S
  OBS
      LAYER Metal1 ;
        RECT 0.310 0.910 0.910 1.910 ;
        RECT 0.310 1.910 10.570 2.450 ;
        RECT 0.310 2.450 0.910 6.150 ;
        RECT 0.310 6.150 10.570 6.750 ;
        RECT 2.220 4.830 3.900 5.150 ;
        RECT 2.290 2.450 2.450 4.830 ;
        RECT 3.670 2.450 3.830 4.830 ;
        RECT 4.895 2.630 5.205 4.630 ;
        RECT 4.900 4.830 7.225 5.150 ;
        RECT 6.275 2.630 6.585 4.630 ;
        RECT 7.580 4.830 9.260 5.150 ;
        RECT 7.650 2.450 7.810 4.830 ;
        RECT 9.030 2.450 9.190 4.830 ;
        RECT 10.570 0.910 11.170 6.750 ;
      LAYER Metal2 ;
        RECT 4.905 2.330 5.195 4.930 ;
        RECT 6.285 2.330 6.575 4.930 ;
        RECT 6.935 2.330 7.225 5.150 ;
  END
END mos_mirror_pmos_follower_limit_ref

END LIBRARY

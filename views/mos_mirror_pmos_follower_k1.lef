# mos_mirror_pmos_follower_k1
# written by the gavbias generator (python3 -m gavbias build), do not edit
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO mos_mirror_pmos_follower_k1
  CLASS BLOCK ;
  FOREIGN mos_mirror_pmos_follower_k1 0 0 ;
  ORIGIN 0 0 ;
  SIZE 19.520 BY 11.460 ;
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal1 ;
        RECT 0.310 0.310 19.210 0.910 ;
    END
  END VDD
  PIN IN
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 6.285 5.030 14.615 5.630 ;
    END
  END IN
  PIN OUT
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 6.285 6.030 14.615 6.630 ;
    END
  END OUT
  OBS
      LAYER Metal1 ;
        RECT 0.310 0.910 0.910 1.910 ;
        RECT 0.310 1.910 18.610 2.450 ;
        RECT 0.310 2.450 0.910 10.550 ;
        RECT 0.310 10.550 18.610 11.150 ;
        RECT 2.220 9.230 3.900 9.550 ;
        RECT 2.290 2.450 2.450 9.230 ;
        RECT 3.670 2.450 3.830 9.230 ;
        RECT 4.900 9.230 7.225 9.550 ;
        RECT 4.970 2.450 5.130 9.030 ;
        RECT 6.275 2.630 6.585 9.030 ;
        RECT 7.580 9.230 11.940 9.550 ;
        RECT 7.650 2.450 7.810 9.030 ;
        RECT 8.955 2.630 9.265 9.030 ;
        RECT 10.330 2.450 10.490 9.030 ;
        RECT 11.635 2.630 11.945 9.030 ;
        RECT 12.295 9.230 14.620 9.550 ;
        RECT 13.010 2.450 13.170 9.030 ;
        RECT 14.315 2.630 14.625 9.030 ;
        RECT 15.620 9.230 17.300 9.550 ;
        RECT 15.690 2.450 15.850 9.230 ;
        RECT 17.070 2.450 17.230 9.230 ;
        RECT 18.610 0.910 19.210 11.150 ;
      LAYER Metal2 ;
        RECT 6.285 2.630 6.575 9.030 ;
        RECT 6.935 5.030 7.225 9.550 ;
        RECT 8.965 2.630 9.255 9.030 ;
        RECT 9.615 5.030 9.905 9.550 ;
        RECT 11.645 2.630 11.935 9.030 ;
        RECT 12.295 5.030 12.585 9.550 ;
        RECT 14.325 2.630 14.615 9.030 ;
  END
END mos_mirror_pmos_follower_k1

END LIBRARY

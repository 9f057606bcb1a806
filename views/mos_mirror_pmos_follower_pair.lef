# mos_mirror_pmos_follower_pair
# written by the gavbias generator (python3 -m gavbias build), do not edit
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO mos_mirror_pmos_follower_pair
  CLASS BLOCK ;
  FOREIGN mos_mirror_pmos_follower_pair 0 0 ;
  ORIGIN 0 0 ;
  SIZE 16.520 BY 8.420 ;
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal1 ;
        RECT 0.310 0.310 16.210 0.910 ;
    END
  END VDD
  PIN D1
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 3.755 1.910 12.765 2.510 ;
    END
  END D1
  PIN G1
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 3.755 2.910 12.765 3.510 ;
    END
  END G1
  PIN S
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 3.755 3.910 12.765 4.510 ;
    END
  END S
  PIN D2
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 3.755 4.910 12.765 5.510 ;
    END
  END D2
  PIN G2
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 3.755 5.910 12.765 6.510 ;
    END
  END G2
  OBS
      LAYER Metal1 ;
        RECT 0.310 0.910 0.910 2.615 ;
        RECT 0.310 2.615 15.610 3.155 ;
        RECT 0.310 3.155 0.910 7.510 ;
        RECT 0.310 7.510 15.610 8.110 ;
        RECT 2.220 5.285 3.400 5.605 ;
        RECT 2.290 3.155 2.450 5.285 ;
        RECT 3.170 3.155 3.330 5.285 ;
        RECT 3.755 5.285 5.580 5.605 ;
        RECT 4.395 3.335 4.705 5.085 ;
        RECT 5.275 3.335 5.585 5.085 ;
        RECT 6.575 3.335 6.885 5.085 ;
        RECT 6.580 5.285 9.940 5.605 ;
        RECT 7.455 3.335 7.765 5.085 ;
        RECT 8.755 3.335 9.065 5.085 ;
        RECT 9.635 3.335 9.945 5.085 ;
        RECT 10.935 3.335 11.245 5.085 ;
        RECT 10.940 5.285 12.765 5.605 ;
        RECT 11.815 3.335 12.125 5.085 ;
        RECT 13.120 5.285 14.300 5.605 ;
        RECT 13.190 3.155 13.350 5.285 ;
        RECT 14.070 3.155 14.230 5.285 ;
        RECT 15.610 0.910 16.210 8.110 ;
      LAYER Metal2 ;
        RECT 3.755 1.910 4.045 6.510 ;
        RECT 4.405 1.910 4.695 6.510 ;
        RECT 5.285 1.910 5.575 6.510 ;
        RECT 6.585 1.910 6.875 6.510 ;
        RECT 7.465 1.910 7.755 6.510 ;
        RECT 8.115 1.910 8.405 6.510 ;
        RECT 8.765 1.910 9.055 6.510 ;
        RECT 9.645 1.910 9.935 6.510 ;
        RECT 10.945 1.910 11.235 6.510 ;
        RECT 11.825 1.910 12.115 6.510 ;
        RECT 12.475 1.910 12.765 6.510 ;
  END
END mos_mirror_pmos_follower_pair

END LIBRARY

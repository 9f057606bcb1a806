# mos_mirror_pmos_follower_output
# written by the gavbias generator (python3 -m gavbias build), do not edit
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO mos_mirror_pmos_follower_output
  CLASS BLOCK ;
  FOREIGN mos_mirror_pmos_follower_output 0 0 ;
  ORIGIN 0 0 ;
  SIZE 17.900 BY 15.060 ;
  PIN B
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.310 0.310 17.590 0.910 ;
    END
  END B
  PIN D
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 4.405 6.330 14.145 6.930 ;
    END
  END D
  PIN G
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 4.405 7.330 14.145 7.930 ;
    END
  END G
  PIN S
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 4.405 8.330 14.145 8.930 ;
    END
  END S
  OBS
      LAYER Metal1 ;
        RECT 0.310 0.910 0.910 1.910 ;
        RECT 0.310 1.910 16.990 2.450 ;
        RECT 0.310 2.450 0.910 14.150 ;
        RECT 0.310 14.150 16.990 14.750 ;
        RECT 2.220 12.830 3.400 13.150 ;
        RECT 2.290 2.450 2.450 12.830 ;
        RECT 3.170 2.450 3.330 12.830 ;
        RECT 4.395 2.630 4.705 12.630 ;
        RECT 4.400 12.830 14.145 13.150 ;
        RECT 5.275 2.630 5.585 12.630 ;
        RECT 6.155 2.630 6.465 12.630 ;
        RECT 7.035 2.630 7.345 12.630 ;
        RECT 7.915 2.630 8.225 12.630 ;
        RECT 8.795 2.630 9.105 12.630 ;
        RECT 9.675 2.630 9.985 12.630 ;
        RECT 10.555 2.630 10.865 12.630 ;
        RECT 11.435 2.630 11.745 12.630 ;
        RECT 12.315 2.630 12.625 12.630 ;
        RECT 13.195 2.630 13.505 12.630 ;
        RECT 14.500 12.830 15.680 13.150 ;
        RECT 14.570 2.450 14.730 12.830 ;
        RECT 15.450 2.450 15.610 12.830 ;
        RECT 16.990 0.910 17.590 14.750 ;
      LAYER Metal2 ;
        RECT 4.405 2.630 4.695 12.630 ;
        RECT 5.285 2.630 5.575 12.630 ;
        RECT 6.165 2.630 6.455 12.630 ;
        RECT 7.045 2.630 7.335 12.630 ;
        RECT 7.925 2.630 8.215 12.630 ;
        RECT 8.805 2.630 9.095 12.630 ;
        RECT 9.685 2.630 9.975 12.630 ;
        RECT 10.565 2.630 10.855 12.630 ;
        RECT 11.445 2.630 11.735 12.630 ;
        RECT 12.325 2.630 12.615 12.630 ;
        RECT 13.205 2.630 13.495 12.630 ;
        RECT 13.855 6.330 14.145 13.150 ;
  END
END mos_mirror_pmos_follower_output

END LIBRARY

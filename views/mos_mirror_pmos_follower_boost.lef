# mos_mirror_pmos_follower_boost
# written by the gavbias generator (python3 -m gavbias build), do not edit
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO mos_mirror_pmos_follower_boost
  CLASS BLOCK ;
  FOREIGN mos_mirror_pmos_follower_boost 0 0 ;
  ORIGIN 0 0 ;
  SIZE 23.180 BY 10.060 ;
  PIN B
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.310 0.310 22.870 0.910 ;
    END
  END B
  PIN D
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 4.405 3.830 19.425 4.430 ;
    END
  END D
  PIN G
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 4.405 4.830 19.425 5.430 ;
    END
  END G
  PIN S
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 4.405 5.830 19.425 6.430 ;
    END
  END S
  OBS
      LAYER Metal1 ;
        RECT 0.310 0.910 0.910 1.910 ;
        RECT 0.310 1.910 22.270 2.450 ;
        RECT 0.310 2.450 0.910 9.150 ;
        RECT 0.310 9.150 22.270 9.750 ;
        RECT 2.220 7.830 3.400 8.150 ;
        RECT 2.290 2.450 2.450 7.830 ;
        RECT 3.170 2.450 3.330 7.830 ;
        RECT 4.395 2.630 4.705 7.630 ;
        RECT 4.400 7.830 19.425 8.150 ;
        RECT 5.275 2.630 5.585 7.630 ;
        RECT 6.155 2.630 6.465 7.630 ;
        RECT 7.035 2.630 7.345 7.630 ;
        RECT 7.915 2.630 8.225 7.630 ;
        RECT 8.795 2.630 9.105 7.630 ;
        RECT 9.675 2.630 9.985 7.630 ;
        RECT 10.555 2.630 10.865 7.630 ;
        RECT 11.435 2.630 11.745 7.630 ;
        RECT 12.315 2.630 12.625 7.630 ;
        RECT 13.195 2.630 13.505 7.630 ;
        RECT 14.075 2.630 14.385 7.630 ;
        RECT 14.955 2.630 15.265 7.630 ;
        RECT 15.835 2.630 16.145 7.630 ;
        RECT 16.715 2.630 17.025 7.630 ;
        RECT 17.595 2.630 17.905 7.630 ;
        RECT 18.475 2.630 18.785 7.630 ;
        RECT 19.780 7.830 20.960 8.150 ;
        RECT 19.850 2.450 20.010 7.830 ;
        RECT 20.730 2.450 20.890 7.830 ;
        RECT 22.270 0.910 22.870 9.750 ;
      LAYER Metal2 ;
        RECT 4.405 2.630 4.695 7.630 ;
        RECT 5.285 2.630 5.575 7.630 ;
        RECT 6.165 2.630 6.455 7.630 ;
        RECT 7.045 2.630 7.335 7.630 ;
        RECT 7.925 2.630 8.215 7.630 ;
        RECT 8.805 2.630 9.095 7.630 ;
        RECT 9.685 2.630 9.975 7.630 ;
        RECT 10.565 2.630 10.855 7.630 ;
        RECT 11.445 2.630 11.735 7.630 ;
        RECT 12.325 2.630 12.615 7.630 ;
        RECT 13.205 2.630 13.495 7.630 ;
        RECT 14.085 2.630 14.375 7.630 ;
        RECT 14.965 2.630 15.255 7.630 ;
        RECT 15.845 2.630 16.135 7.630 ;
        RECT 16.725 2.630 17.015 7.630 ;
        RECT 17.605 2.630 17.895 7.630 ;
        RECT 18.485 2.630 18.775 7.630 ;
        RECT 19.135 3.830 19.425 8.150 ;
  END
END mos_mirror_pmos_follower_boost

END LIBRARY

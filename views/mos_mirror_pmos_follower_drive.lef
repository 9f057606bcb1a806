# mos_mirror_pmos_follower_drive
# written by the gavbias generator (python3 -m gavbias build), do not edit
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO mos_mirror_pmos_follower_drive
  CLASS BLOCK ;
  FOREIGN mos_mirror_pmos_follower_drive 0 0 ;
  ORIGIN 0 0 ;
  SIZE 18.680 BY 15.060 ;
  PIN B
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.310 0.310 18.370 0.910 ;
    END
  END B
  PIN D
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 4.155 6.330 15.175 6.930 ;
    END
  END D
  PIN G
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 4.155 7.330 15.175 7.930 ;
    END
  END G
  PIN S
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 4.155 8.330 15.175 8.930 ;
    END
  END S
  OBS
      LAYER Metal1 ;
        RECT 0.310 0.910 0.910 1.910 ;
        RECT 0.310 1.910 17.770 2.450 ;
        RECT 0.310 2.450 0.910 14.150 ;
        RECT 0.310 14.150 17.770 14.750 ;
        RECT 2.220 12.830 3.150 13.150 ;
        RECT 2.290 2.450 2.450 12.830 ;
        RECT 2.920 2.450 3.080 12.830 ;
        RECT 4.145 2.630 4.455 12.630 ;
        RECT 4.150 12.830 15.175 13.150 ;
        RECT 4.775 2.630 5.085 12.630 ;
        RECT 5.405 2.630 5.715 12.630 ;
        RECT 6.035 2.630 6.345 12.630 ;
        RECT 6.665 2.630 6.975 12.630 ;
        RECT 7.295 2.630 7.605 12.630 ;
        RECT 7.925 2.630 8.235 12.630 ;
        RECT 8.555 2.630 8.865 12.630 ;
        RECT 9.185 2.630 9.495 12.630 ;
        RECT 9.815 2.630 10.125 12.630 ;
        RECT 10.445 2.630 10.755 12.630 ;
        RECT 11.075 2.630 11.385 12.630 ;
        RECT 11.705 2.630 12.015 12.630 ;
        RECT 12.335 2.630 12.645 12.630 ;
        RECT 12.965 2.630 13.275 12.630 ;
        RECT 13.595 2.630 13.905 12.630 ;
        RECT 14.225 2.630 14.535 12.630 ;
        RECT 15.530 12.830 16.460 13.150 ;
        RECT 15.600 2.450 15.760 12.830 ;
        RECT 16.230 2.450 16.390 12.830 ;
        RECT 17.770 0.910 18.370 14.750 ;
      LAYER Metal2 ;
        RECT 4.155 2.630 4.445 12.630 ;
        RECT 4.785 2.630 5.075 12.630 ;
        RECT 5.415 2.630 5.705 12.630 ;
        RECT 6.045 2.630 6.335 12.630 ;
        RECT 6.675 2.630 6.965 12.630 ;
        RECT 7.305 2.630 7.595 12.630 ;
        RECT 7.935 2.630 8.225 12.630 ;
        RECT 8.565 2.630 8.855 12.630 ;
        RECT 9.195 2.630 9.485 12.630 ;
        RECT 9.825 2.630 10.115 12.630 ;
        RECT 10.455 2.630 10.745 12.630 ;
        RECT 11.085 2.630 11.375 12.630 ;
        RECT 11.715 2.630 12.005 12.630 ;
        RECT 12.345 2.630 12.635 12.630 ;
        RECT 12.975 2.630 13.265 12.630 ;
        RECT 13.605 2.630 13.895 12.630 ;
        RECT 14.235 2.630 14.525 12.630 ;
        RECT 14.885 6.330 15.175 13.150 ;
  END
END mos_mirror_pmos_follower_drive

END LIBRARY

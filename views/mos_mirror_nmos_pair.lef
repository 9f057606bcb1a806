# mos_mirror_nmos_pair
# written by the gavbias generator (python3 -m gavbias build), do not edit
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO mos_mirror_nmos_pair
  CLASS BLOCK ;
  FOREIGN mos_mirror_nmos_pair 0 0 ;
  ORIGIN 0 0 ;
  SIZE 26.620 BY 11.800 ;
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
        RECT 0.030 0.030 26.590 0.630 ;
    END
  END VSS
  PIN IN
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 5.690 5.930 20.930 6.730 ;
    END
  END IN
  PIN OUT
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 5.690 4.730 20.930 5.530 ;
    END
  END OUT
  OBS
      LAYER Metal1 ;
        RECT 0.030 0.630 0.630 4.010 ;
        RECT 0.030 4.010 25.990 4.550 ;
        RECT 0.030 4.550 0.630 9.850 ;
        RECT 0.030 9.850 25.990 10.170 ;
        RECT 0.030 10.170 0.630 11.170 ;
        RECT 0.030 11.170 25.990 11.770 ;
        RECT 1.630 6.930 4.690 7.250 ;
        RECT 1.700 1.810 1.860 4.010 ;
        RECT 1.700 4.550 1.860 6.930 ;
        RECT 1.700 7.650 1.860 9.850 ;
        RECT 3.080 1.810 3.240 4.010 ;
        RECT 3.080 4.550 3.240 6.930 ;
        RECT 3.080 7.650 3.240 9.850 ;
        RECT 4.460 1.810 4.620 4.010 ;
        RECT 4.460 4.550 4.620 6.930 ;
        RECT 4.460 7.650 4.620 9.850 ;
        RECT 5.690 6.930 20.930 7.250 ;
        RECT 5.760 1.810 5.920 4.010 ;
        RECT 5.760 4.550 5.920 6.730 ;
        RECT 5.760 7.650 5.920 9.850 ;
        RECT 7.065 4.730 7.375 6.730 ;
        RECT 7.140 1.810 7.300 4.010 ;
        RECT 7.140 7.650 7.300 9.850 ;
        RECT 8.520 1.810 8.680 4.010 ;
        RECT 8.520 4.550 8.680 6.730 ;
        RECT 8.520 7.650 8.680 9.850 ;
        RECT 9.105 5.930 9.395 6.930 ;
        RECT 9.820 1.810 9.980 4.010 ;
        RECT 9.820 4.550 9.980 6.730 ;
        RECT 9.820 7.650 9.980 9.850 ;
        RECT 11.125 4.730 11.435 6.730 ;
        RECT 11.200 1.810 11.360 4.010 ;
        RECT 11.200 7.650 11.360 9.850 ;
        RECT 12.580 1.810 12.740 4.010 ;
        RECT 12.580 4.550 12.740 6.730 ;
        RECT 12.580 7.650 12.740 9.850 ;
        RECT 13.165 5.930 13.455 6.930 ;
        RECT 13.880 1.810 14.040 4.010 ;
        RECT 13.880 4.550 14.040 6.730 ;
        RECT 13.880 7.650 14.040 9.850 ;
        RECT 15.185 4.730 15.495 6.730 ;
        RECT 15.260 1.810 15.420 4.010 ;
        RECT 15.260 7.650 15.420 9.850 ;
        RECT 16.640 1.810 16.800 4.010 ;
        RECT 16.640 4.550 16.800 6.730 ;
        RECT 16.640 7.650 16.800 9.850 ;
        RECT 17.225 5.930 17.515 6.930 ;
        RECT 17.940 1.810 18.100 4.010 ;
        RECT 17.940 4.550 18.100 6.730 ;
        RECT 17.940 7.650 18.100 9.850 ;
        RECT 19.245 4.730 19.555 6.730 ;
        RECT 19.320 1.810 19.480 4.010 ;
        RECT 19.320 7.650 19.480 9.850 ;
        RECT 20.700 1.810 20.860 4.010 ;
        RECT 20.700 4.550 20.860 6.730 ;
        RECT 20.700 7.650 20.860 9.850 ;
        RECT 21.930 6.930 24.990 7.250 ;
        RECT 22.000 1.810 22.160 4.010 ;
        RECT 22.000 4.550 22.160 6.930 ;
        RECT 22.000 7.650 22.160 9.850 ;
        RECT 23.380 1.810 23.540 4.010 ;
        RECT 23.380 4.550 23.540 6.930 ;
        RECT 23.380 7.650 23.540 9.850 ;
        RECT 24.760 1.810 24.920 4.010 ;
        RECT 24.760 4.550 24.920 6.930 ;
        RECT 24.760 7.650 24.920 9.850 ;
        RECT 25.990 0.630 26.590 11.770 ;
      LAYER Metal2 ;
        RECT 7.075 4.730 7.365 6.730 ;
        RECT 9.105 5.930 9.395 6.730 ;
        RECT 11.135 4.730 11.425 6.730 ;
        RECT 13.165 5.930 13.455 6.730 ;
        RECT 15.195 4.730 15.485 6.730 ;
        RECT 17.225 5.930 17.515 6.730 ;
        RECT 19.255 4.730 19.545 6.730 ;
  END
END mos_mirror_nmos_pair

END LIBRARY

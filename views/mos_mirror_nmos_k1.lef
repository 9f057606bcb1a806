# mos_mirror_nmos_k1
# written by the gavbias generator (python3 -m gavbias build), do not edit
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO mos_mirror_nmos_k1
  CLASS BLOCK ;
  FOREIGN mos_mirror_nmos_k1 0 0 ;
  ORIGIN 0 0 ;
  SIZE 26.620 BY 6.500 ;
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
        RECT 7.075 2.550 19.545 3.150 ;
    END
  END IN
  PIN OUT
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 7.075 3.550 19.545 4.150 ;
    END
  END OUT
  OBS
      LAYER Metal1 ;
        RECT 0.030 0.630 0.630 1.630 ;
        RECT 0.030 1.630 25.990 2.170 ;
        RECT 0.030 2.170 0.630 5.870 ;
        RECT 0.030 5.870 25.990 6.470 ;
        RECT 1.630 4.550 4.690 4.870 ;
        RECT 1.700 2.170 1.860 4.550 ;
        RECT 3.080 2.170 3.240 4.550 ;
        RECT 4.460 2.170 4.620 4.550 ;
        RECT 5.690 4.550 9.395 4.870 ;
        RECT 5.760 2.170 5.920 4.350 ;
        RECT 7.065 2.350 7.375 4.350 ;
        RECT 8.520 2.170 8.680 4.350 ;
        RECT 9.750 4.550 16.870 4.870 ;
        RECT 9.820 2.170 9.980 4.350 ;
        RECT 11.125 2.350 11.435 4.350 ;
        RECT 12.580 2.170 12.740 4.350 ;
        RECT 13.880 2.170 14.040 4.350 ;
        RECT 15.185 2.350 15.495 4.350 ;
        RECT 16.640 2.170 16.800 4.350 ;
        RECT 17.225 4.550 20.930 4.870 ;
        RECT 17.940 2.170 18.100 4.350 ;
        RECT 19.245 2.350 19.555 4.350 ;
        RECT 20.700 2.170 20.860 4.350 ;
        RECT 21.930 4.550 24.990 4.870 ;
        RECT 22.000 2.170 22.160 4.550 ;
        RECT 23.380 2.170 23.540 4.550 ;
        RECT 24.760 2.170 24.920 4.550 ;
        RECT 25.990 0.630 26.590 6.470 ;
      LAYER Metal2 ;
        RECT 7.075 2.350 7.365 4.350 ;
        RECT 9.105 2.550 9.395 4.870 ;
        RECT 11.135 2.350 11.425 4.350 ;
        RECT 13.165 2.550 13.455 4.870 ;
        RECT 15.195 2.350 15.485 4.350 ;
        RECT 17.225 2.550 17.515 4.870 ;
        RECT 19.255 2.350 19.545 4.350 ;
  END
END mos_mirror_nmos_k1

END LIBRARY

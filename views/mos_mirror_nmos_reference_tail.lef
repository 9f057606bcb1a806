# mos_mirror_nmos_reference_tail
# written by the gavbias generator (python3 -m gavbias build), do not edit
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO mos_mirror_nmos_reference_tail
  CLASS BLOCK ;
  FOREIGN mos_mirror_nmos_reference_tail 0 0 ;
  ORIGIN 0 0 ;
  SIZE 68.440 BY 8.500 ;
  PIN B
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.030 0.030 68.410 0.630 ;
    END
  END B
  PIN D
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 13.315 3.050 55.775 3.650 ;
    END
  END D
  PIN G
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 13.315 4.050 55.775 4.650 ;
    END
  END G
  PIN S
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 13.315 5.050 55.775 5.650 ;
    END
  END S
  OBS
      LAYER Metal1 ;
        RECT 0.030 0.630 0.630 1.630 ;
        RECT 0.030 1.630 67.810 2.170 ;
        RECT 0.030 2.170 0.630 7.870 ;
        RECT 0.030 7.870 67.810 8.470 ;
        RECT 1.630 6.550 12.310 6.870 ;
        RECT 1.700 2.170 1.860 6.550 ;
        RECT 12.080 2.170 12.240 6.550 ;
        RECT 13.305 2.350 13.615 6.350 ;
        RECT 13.310 6.550 55.775 6.870 ;
        RECT 23.685 2.350 23.995 6.350 ;
        RECT 34.065 2.350 34.375 6.350 ;
        RECT 44.445 2.350 44.755 6.350 ;
        RECT 54.825 2.350 55.135 6.350 ;
        RECT 56.130 6.550 66.810 6.870 ;
        RECT 56.200 2.170 56.360 6.550 ;
        RECT 66.580 2.170 66.740 6.550 ;
        RECT 67.810 0.630 68.410 8.470 ;
      LAYER Metal2 ;
        RECT 13.315 2.350 13.605 6.350 ;
        RECT 23.695 2.350 23.985 6.350 ;
        RECT 34.075 2.350 34.365 6.350 ;
        RECT 44.455 2.350 44.745 6.350 ;
        RECT 54.835 2.350 55.125 6.350 ;
        RECT 55.485 3.050 55.775 6.870 ;
  END
END mos_mirror_nmos_reference_tail

END LIBRARY

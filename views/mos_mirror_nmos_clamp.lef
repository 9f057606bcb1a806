# mos_mirror_nmos_clamp
# written by the gavbias generator (python3 -m gavbias build), do not edit
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO mos_mirror_nmos_clamp
  CLASS BLOCK ;
  FOREIGN mos_mirror_nmos_clamp 0 0 ;
  ORIGIN 0 0 ;
  SIZE 14.960 BY 9.500 ;
  PIN B
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.030 0.030 14.930 0.630 ;
    END
  END B
  PIN D
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 3.815 3.550 11.795 4.150 ;
    END
  END D
  PIN G
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 3.815 4.550 11.795 5.150 ;
    END
  END G
  PIN S
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 3.815 5.550 11.795 6.150 ;
    END
  END S
  OBS
      LAYER Metal1 ;
        RECT 0.030 0.630 0.630 1.630 ;
        RECT 0.030 1.630 14.330 2.170 ;
        RECT 0.030 2.170 0.630 8.870 ;
        RECT 0.030 8.870 14.330 9.470 ;
        RECT 1.630 7.550 2.810 7.870 ;
        RECT 1.700 2.170 1.860 7.550 ;
        RECT 2.580 2.170 2.740 7.550 ;
        RECT 3.805 2.350 4.115 7.350 ;
        RECT 3.810 7.550 11.795 7.870 ;
        RECT 4.685 2.350 4.995 7.350 ;
        RECT 5.565 2.350 5.875 7.350 ;
        RECT 6.445 2.350 6.755 7.350 ;
        RECT 7.325 2.350 7.635 7.350 ;
        RECT 8.205 2.350 8.515 7.350 ;
        RECT 9.085 2.350 9.395 7.350 ;
        RECT 9.965 2.350 10.275 7.350 ;
        RECT 10.845 2.350 11.155 7.350 ;
        RECT 12.150 7.550 13.330 7.870 ;
        RECT 12.220 2.170 12.380 7.550 ;
        RECT 13.100 2.170 13.260 7.550 ;
        RECT 14.330 0.630 14.930 9.470 ;
      LAYER Metal2 ;
        RECT 3.815 2.350 4.105 7.350 ;
        RECT 4.695 2.350 4.985 7.350 ;
        RECT 5.575 2.350 5.865 7.350 ;
        RECT 6.455 2.350 6.745 7.350 ;
        RECT 7.335 2.350 7.625 7.350 ;
        RECT 8.215 2.350 8.505 7.350 ;
        RECT 9.095 2.350 9.385 7.350 ;
        RECT 9.975 2.350 10.265 7.350 ;
        RECT 10.855 2.350 11.145 7.350 ;
        RECT 11.505 3.550 11.795 7.870 ;
  END
END mos_mirror_nmos_clamp

END LIBRARY

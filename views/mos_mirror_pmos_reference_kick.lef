# mos_mirror_pmos_reference_kick
# written by the gavbias generator (python3 -m gavbias build), do not edit
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO mos_mirror_pmos_reference_kick
  CLASS BLOCK ;
  FOREIGN mos_mirror_pmos_reference_kick 0 0 ;
  ORIGIN 0 0 ;
  SIZE 10.860 BY 15.060 ;
  PIN B
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.310 0.310 10.550 0.910 ;
    END
  END B
  PIN D
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 4.405 6.330 7.105 6.930 ;
    END
  END D
  PIN G
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 4.405 7.330 7.105 7.930 ;
    END
  END G
  PIN S
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 4.405 8.330 7.105 8.930 ;
    END
  END S
  OBS
      LAYER Metal1 ;
        RECT 0.310 0.910 0.910 1.910 ;
        RECT 0.310 1.910 9.950 2.450 ;
        RECT 0.310 2.450 0.910 14.150 ;
        RECT 0.310 14.150 10.550 14.750 ;
        RECT 2.220 12.830 3.400 13.150 ;
        RECT 2.290 2.450 2.450 12.830 ;
        RECT 3.170 2.450 3.330 12.830 ;
        RECT 4.395 2.630 4.705 12.630 ;
        RECT 4.400 12.830 7.105 13.150 ;
        RECT 5.275 2.630 5.585 12.630 ;
        RECT 6.155 2.630 6.465 12.630 ;
        RECT 7.460 12.830 8.640 13.150 ;
        RECT 7.530 2.450 7.690 12.830 ;
        RECT 8.410 2.450 8.570 12.830 ;
        RECT 9.950 0.910 10.550 14.150 ;
      LAYER Metal2 ;
        RECT 4.405 2.630 4.695 12.630 ;
        RECT 5.285 2.630 5.575 12.630 ;
        RECT 6.165 2.630 6.455 12.630 ;
        RECT 6.815 6.330 7.105 13.150 ;
  END
END mos_mirror_pmos_reference_kick

END LIBRARY

# mos_mirror_pmos_reference_correction
# written by the gavbias generator (python3 -m gavbias build), do not edit
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO mos_mirror_pmos_reference_correction
  CLASS BLOCK ;
  FOREIGN mos_mirror_pmos_reference_correction 0 0 ;
  ORIGIN 0 0 ;
  SIZE 23.480 BY 9.060 ;
  PIN B
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.310 0.310 23.170 0.910 ;
    END
  END B
  PIN D
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 8.905 3.330 15.225 3.930 ;
    END
  END D
  PIN G
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 8.905 4.330 15.225 4.930 ;
    END
  END G
  PIN S
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 8.905 5.330 15.225 5.930 ;
    END
  END S
  OBS
      LAYER Metal1 ;
        RECT 0.310 0.910 0.910 1.910 ;
        RECT 0.310 1.910 22.570 2.450 ;
        RECT 0.310 2.450 0.910 8.150 ;
        RECT 0.310 8.150 22.570 8.750 ;
        RECT 2.220 6.830 7.900 7.150 ;
        RECT 2.290 2.450 2.450 6.830 ;
        RECT 7.670 2.450 7.830 6.830 ;
        RECT 8.895 2.630 9.205 6.630 ;
        RECT 8.900 6.830 15.225 7.150 ;
        RECT 14.275 2.630 14.585 6.630 ;
        RECT 15.580 6.830 21.260 7.150 ;
        RECT 15.650 2.450 15.810 6.830 ;
        RECT 21.030 2.450 21.190 6.830 ;
        RECT 22.570 0.910 23.170 8.750 ;
      LAYER Metal2 ;
        RECT 8.905 2.630 9.195 6.630 ;
        RECT 14.285 2.630 14.575 6.630 ;
        RECT 14.935 3.330 15.225 7.150 ;
  END
END mos_mirror_pmos_reference_correction

END LIBRARY

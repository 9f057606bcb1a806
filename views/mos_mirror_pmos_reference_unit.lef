# mos_mirror_pmos_reference_unit
# written by the gavbias generator (python3 -m gavbias build), do not edit
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO mos_mirror_pmos_reference_unit
  CLASS BLOCK ;
  FOREIGN mos_mirror_pmos_reference_unit 0 0 ;
  ORIGIN 0 0 ;
  SIZE 23.480 BY 15.060 ;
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
        RECT 8.905 6.330 15.225 6.930 ;
    END
  END D
  PIN G
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 8.905 7.330 15.225 7.930 ;
    END
  END G
  PIN S
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 8.905 8.330 15.225 8.930 ;
    END
  END S
  OBS
      LAYER Metal1 ;
        RECT 0.310 0.910 0.910 1.910 ;
        RECT 0.310 1.910 22.570 2.450 ;
        RECT 0.310 2.450 0.910 14.150 ;
        RECT 0.310 14.150 22.570 14.750 ;
        RECT 2.220 12.830 7.900 13.150 ;
        RECT 2.290 2.450 2.450 12.830 ;
        RECT 7.670 2.450 7.830 12.830 ;
        RECT 8.895 2.630 9.205 12.630 ;
        RECT 8.900 12.830 15.225 13.150 ;
        RECT 14.275 2.630 14.585 12.630 ;
        RECT 15.580 12.830 21.260 13.150 ;
        RECT 15.650 2.450 15.810 12.830 ;
        RECT 21.030 2.450 21.190 12.830 ;
        RECT 22.570 0.910 23.170 14.750 ;
      LAYER Metal2 ;
        RECT 8.905 2.630 9.195 12.630 ;
        RECT 14.285 2.630 14.575 12.630 ;
        RECT 14.935 6.330 15.225 13.150 ;
  END
END mos_mirror_pmos_reference_unit

END LIBRARY

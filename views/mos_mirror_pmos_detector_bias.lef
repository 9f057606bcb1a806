# mos_mirror_pmos_detector_bias
# written by the gavbias generator (python3 -m gavbias build), do not edit
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO mos_mirror_pmos_detector_bias
  CLASS BLOCK ;
  FOREIGN mos_mirror_pmos_detector_bias 0 0 ;
  ORIGIN 0 0 ;
  SIZE 20.480 BY 6.420 ;
  PIN B
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.310 0.310 20.170 0.910 ;
    END
  END B
  PIN D
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 7.905 1.910 13.225 2.510 ;
    END
  END D
  PIN G
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 7.905 2.910 13.225 3.510 ;
    END
  END G
  PIN S
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 7.905 3.910 13.225 4.510 ;
    END
  END S
  OBS
      LAYER Metal1 ;
        RECT 0.310 0.910 0.910 2.240 ;
        RECT 0.310 2.240 19.570 2.780 ;
        RECT 0.310 2.780 0.910 5.510 ;
        RECT 0.310 5.510 19.570 6.110 ;
        RECT 2.220 3.660 6.900 3.980 ;
        RECT 2.290 2.780 2.450 3.660 ;
        RECT 6.670 2.780 6.830 3.660 ;
        RECT 7.895 2.960 8.205 3.460 ;
        RECT 7.900 3.660 13.225 3.980 ;
        RECT 12.275 2.960 12.585 3.460 ;
        RECT 13.580 3.660 18.260 3.980 ;
        RECT 13.650 2.780 13.810 3.660 ;
        RECT 18.030 2.780 18.190 3.660 ;
        RECT 19.570 0.910 20.170 6.110 ;
      LAYER Metal2 ;
        RECT 7.905 1.910 8.195 4.510 ;
        RECT 12.285 1.910 12.575 4.510 ;
        RECT 12.935 1.910 13.225 4.510 ;
  END
END mos_mirror_pmos_detector_bias

END LIBRARY

# mos_mirror_nmos_reference_sink_output
# written by the gavbias generator (python3 -m gavbias build), do not edit
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO mos_mirror_nmos_reference_sink_output
  CLASS BLOCK ;
  FOREIGN mos_mirror_nmos_reference_sink_output 0 0 ;
  ORIGIN 0 0 ;
  SIZE 31.000 BY 8.200 ;
  PIN B
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.030 0.030 30.970 0.630 ;
    END
  END B
  PIN D
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 4.315 2.900 27.335 3.500 ;
    END
  END D
  PIN G
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 4.315 3.900 27.335 4.500 ;
    END
  END G
  PIN S
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 4.315 4.900 27.335 5.500 ;
    END
  END S
  OBS
      LAYER Metal1 ;
        RECT 0.030 0.630 0.630 1.630 ;
        RECT 0.030 1.630 30.370 2.170 ;
        RECT 0.030 2.170 0.630 7.570 ;
        RECT 0.030 7.570 30.370 8.170 ;
        RECT 1.630 6.250 3.310 6.570 ;
        RECT 1.700 2.170 1.860 6.250 ;
        RECT 3.080 2.170 3.240 6.250 ;
        RECT 4.305 2.350 4.615 6.050 ;
        RECT 4.310 6.250 27.335 6.570 ;
        RECT 5.685 2.350 5.995 6.050 ;
        RECT 7.065 2.350 7.375 6.050 ;
        RECT 8.445 2.350 8.755 6.050 ;
        RECT 9.825 2.350 10.135 6.050 ;
        RECT 11.205 2.350 11.515 6.050 ;
        RECT 12.585 2.350 12.895 6.050 ;
        RECT 13.965 2.350 14.275 6.050 ;
        RECT 15.345 2.350 15.655 6.050 ;
        RECT 16.725 2.350 17.035 6.050 ;
        RECT 18.105 2.350 18.415 6.050 ;
        RECT 19.485 2.350 19.795 6.050 ;
        RECT 20.865 2.350 21.175 6.050 ;
        RECT 22.245 2.350 22.555 6.050 ;
        RECT 23.625 2.350 23.935 6.050 ;
        RECT 25.005 2.350 25.315 6.050 ;
        RECT 26.385 2.350 26.695 6.050 ;
        RECT 27.690 6.250 29.370 6.570 ;
        RECT 27.760 2.170 27.920 6.250 ;
        RECT 29.140 2.170 29.300 6.250 ;
        RECT 30.370 0.630 30.970 8.170 ;
      LAYER Metal2 ;
        RECT 4.315 2.350 4.605 6.050 ;
        RECT 5.695 2.350 5.985 6.050 ;
        RECT 7.075 2.350 7.365 6.050 ;
        RECT 8.455 2.350 8.745 6.050 ;
        RECT 9.835 2.350 10.125 6.050 ;
        RECT 11.215 2.350 11.505 6.050 ;
        RECT 12.595 2.350 12.885 6.050 ;
        RECT 13.975 2.350 14.265 6.050 ;
        RECT 15.355 2.350 15.645 6.050 ;
        RECT 16.735 2.350 17.025 6.050 ;
        RECT 18.115 2.350 18.405 6.050 ;
        RECT 19.495 2.350 19.785 6.050 ;
        RECT 20.875 2.350 21.165 6.050 ;
        RECT 22.255 2.350 22.545 6.050 ;
        RECT 23.635 2.350 23.925 6.050 ;
        RECT 25.015 2.350 25.305 6.050 ;
        RECT 26.395 2.350 26.685 6.050 ;
        RECT 27.045 2.900 27.335 6.570 ;
  END
END mos_mirror_nmos_reference_sink_output

END LIBRARY

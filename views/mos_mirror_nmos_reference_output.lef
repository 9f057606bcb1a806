# mos_mirror_nmos_reference_output
# written by the gavbias generator (python3 -m gavbias build), do not edit
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO mos_mirror_nmos_reference_output
  CLASS BLOCK ;
  FOREIGN mos_mirror_nmos_reference_output 0 0 ;
  ORIGIN 0 0 ;
  SIZE 193.000 BY 8.500 ;
  PIN B
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.030 0.030 192.970 0.630 ;
    END
  END B
  PIN D
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 13.315 3.050 180.335 3.650 ;
    END
  END D
  PIN G
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 13.315 4.050 180.335 4.650 ;
    END
  END G
  PIN S
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 13.315 5.050 180.335 5.650 ;
    END
  END S
  OBS
      LAYER Metal1 ;
        RECT 0.030 0.630 0.630 1.630 ;
        RECT 0.030 1.630 192.370 2.170 ;
        RECT 0.030 2.170 0.630 7.870 ;
        RECT 0.030 7.870 192.370 8.470 ;
        RECT 1.630 6.550 12.310 6.870 ;
        RECT 1.700 2.170 1.860 6.550 ;
        RECT 12.080 2.170 12.240 6.550 ;
        RECT 13.305 2.350 13.615 6.350 ;
        RECT 13.310 6.550 180.335 6.870 ;
        RECT 23.685 2.350 23.995 6.350 ;
        RECT 34.065 2.350 34.375 6.350 ;
        RECT 44.445 2.350 44.755 6.350 ;
        RECT 54.825 2.350 55.135 6.350 ;
        RECT 65.205 2.350 65.515 6.350 ;
        RECT 75.585 2.350 75.895 6.350 ;
        RECT 85.965 2.350 86.275 6.350 ;
        RECT 96.345 2.350 96.655 6.350 ;
        RECT 106.725 2.350 107.035 6.350 ;
        RECT 117.105 2.350 117.415 6.350 ;
        RECT 127.485 2.350 127.795 6.350 ;
        RECT 137.865 2.350 138.175 6.350 ;
        RECT 148.245 2.350 148.555 6.350 ;
        RECT 158.625 2.350 158.935 6.350 ;
        RECT 169.005 2.350 169.315 6.350 ;
        RECT 179.385 2.350 179.695 6.350 ;
        RECT 180.690 6.550 191.370 6.870 ;
        RECT 180.760 2.170 180.920 6.550 ;
        RECT 191.140 2.170 191.300 6.550 ;
        RECT 192.370 0.630 192.970 8.470 ;
      LAYER Metal2 ;
        RECT 13.315 2.350 13.605 6.350 ;
        RECT 23.695 2.350 23.985 6.350 ;
        RECT 34.075 2.350 34.365 6.350 ;
        RECT 44.455 2.350 44.745 6.350 ;
        RECT 54.835 2.350 55.125 6.350 ;
        RECT 65.215 2.350 65.505 6.350 ;
        RECT 75.595 2.350 75.885 6.350 ;
        RECT 85.975 2.350 86.265 6.350 ;
        RECT 96.355 2.350 96.645 6.350 ;
        RECT 106.735 2.350 107.025 6.350 ;
        RECT 117.115 2.350 117.405 6.350 ;
        RECT 127.495 2.350 127.785 6.350 ;
        RECT 137.875 2.350 138.165 6.350 ;
        RECT 148.255 2.350 148.545 6.350 ;
        RECT 158.635 2.350 158.925 6.350 ;
        RECT 169.015 2.350 169.305 6.350 ;
        RECT 179.395 2.350 179.685 6.350 ;
        RECT 180.045 3.050 180.335 6.870 ;
  END
END mos_mirror_nmos_reference_output

END LIBRARY

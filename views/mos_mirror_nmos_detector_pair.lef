# mos_mirror_nmos_detector_pair
# written by the gavbias generator (python3 -m gavbias build), do not edit
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO mos_mirror_nmos_detector_pair
  CLASS BLOCK ;
  FOREIGN mos_mirror_nmos_detector_pair 0 0 ;
  ORIGIN 0 0 ;
  SIZE 67.180 BY 7.860 ;
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
        RECT 0.030 0.030 67.150 0.630 ;
    END
  END VSS
  PIN D1
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 11.805 1.630 55.375 2.230 ;
    END
  END D1
  PIN G1
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 11.805 2.630 55.375 3.230 ;
    END
  END G1
  PIN S
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 11.805 3.630 55.375 4.230 ;
    END
  END S
  PIN D2
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 11.805 4.630 55.375 5.230 ;
    END
  END D2
  PIN G2
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 11.805 5.630 55.375 6.230 ;
    END
  END G2
  OBS
      LAYER Metal1 ;
        RECT 0.030 0.630 0.630 1.960 ;
        RECT 0.030 1.960 66.550 2.500 ;
        RECT 0.030 2.500 0.630 7.230 ;
        RECT 0.030 7.230 66.550 7.830 ;
        RECT 1.630 5.380 11.450 5.700 ;
        RECT 1.700 2.500 1.860 5.380 ;
        RECT 4.080 2.500 4.240 5.380 ;
        RECT 6.460 2.500 6.620 5.380 ;
        RECT 8.840 2.500 9.000 5.380 ;
        RECT 11.220 2.500 11.380 5.380 ;
        RECT 11.805 5.380 22.270 5.700 ;
        RECT 12.445 2.680 12.755 5.180 ;
        RECT 14.825 2.680 15.135 5.180 ;
        RECT 17.205 2.680 17.515 5.180 ;
        RECT 19.585 2.680 19.895 5.180 ;
        RECT 21.965 2.680 22.275 5.180 ;
        RECT 23.265 2.680 23.575 5.180 ;
        RECT 23.270 5.380 43.910 5.700 ;
        RECT 25.645 2.680 25.955 5.180 ;
        RECT 28.025 2.680 28.335 5.180 ;
        RECT 30.405 2.680 30.715 5.180 ;
        RECT 32.785 2.680 33.095 5.180 ;
        RECT 34.085 2.680 34.395 5.180 ;
        RECT 36.465 2.680 36.775 5.180 ;
        RECT 38.845 2.680 39.155 5.180 ;
        RECT 41.225 2.680 41.535 5.180 ;
        RECT 43.605 2.680 43.915 5.180 ;
        RECT 44.905 2.680 45.215 5.180 ;
        RECT 44.910 5.380 55.375 5.700 ;
        RECT 47.285 2.680 47.595 5.180 ;
        RECT 49.665 2.680 49.975 5.180 ;
        RECT 52.045 2.680 52.355 5.180 ;
        RECT 54.425 2.680 54.735 5.180 ;
        RECT 55.730 5.380 65.550 5.700 ;
        RECT 55.800 2.500 55.960 5.380 ;
        RECT 58.180 2.500 58.340 5.380 ;
        RECT 60.560 2.500 60.720 5.380 ;
        RECT 62.940 2.500 63.100 5.380 ;
        RECT 65.320 2.500 65.480 5.380 ;
        RECT 66.550 0.630 67.150 7.830 ;
      LAYER Metal2 ;
        RECT 11.805 1.630 12.095 6.230 ;
        RECT 12.455 1.630 12.745 6.230 ;
        RECT 14.835 1.630 15.125 6.230 ;
        RECT 17.215 1.630 17.505 6.230 ;
        RECT 19.595 1.630 19.885 6.230 ;
        RECT 21.975 1.630 22.265 6.230 ;
        RECT 23.275 1.630 23.565 6.230 ;
        RECT 25.655 1.630 25.945 6.230 ;
        RECT 28.035 1.630 28.325 6.230 ;
        RECT 30.415 1.630 30.705 6.230 ;
        RECT 32.795 1.630 33.085 6.230 ;
        RECT 33.445 1.630 33.735 6.230 ;
        RECT 34.095 1.630 34.385 6.230 ;
        RECT 36.475 1.630 36.765 6.230 ;
        RECT 38.855 1.630 39.145 6.230 ;
        RECT 41.235 1.630 41.525 6.230 ;
        RECT 43.615 1.630 43.905 6.230 ;
        RECT 44.915 1.630 45.205 6.230 ;
        RECT 47.295 1.630 47.585 6.230 ;
        RECT 49.675 1.630 49.965 6.230 ;
        RECT 52.055 1.630 52.345 6.230 ;
        RECT 54.435 1.630 54.725 6.230 ;
        RECT 55.085 1.630 55.375 6.230 ;
  END
END mos_mirror_nmos_detector_pair

END LIBRARY

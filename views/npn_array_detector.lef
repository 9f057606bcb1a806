# npn_array_detector
# written by the gavbias generator (python3 -m gavbias build), do not edit
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO npn_array_detector
  CLASS BLOCK ;
  FOREIGN npn_array_detector 0 0 ;
  ORIGIN 0 0 ;
  SIZE 56.860 BY 25.690 ;
  PIN C1
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 4.055 22.060 52.805 24.060 ;
    END
  END C1
  PIN B1
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 4.005 6.550 52.855 8.550 ;
    END
  END B1
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
        RECT 0.030 0.030 56.830 0.630 ;
    END
  END VSS
  PIN C2
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 10.755 19.460 46.105 21.460 ;
    END
  END C2
  PIN E
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 4.230 1.630 52.630 3.630 ;
    END
  END E
  PIN B2
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 10.705 9.150 46.820 11.150 ;
    END
  END B2
  OBS
      LAYER Metal1 ;
        RECT 0.030 0.630 0.630 25.060 ;
        RECT 0.030 25.060 56.230 25.660 ;
        RECT 3.000 4.410 6.960 4.710 ;
        RECT 3.000 5.470 6.960 5.770 ;
        RECT 4.005 8.550 5.955 14.060 ;
        RECT 4.055 16.090 5.905 22.060 ;
        RECT 4.630 14.295 5.330 15.850 ;
        RECT 9.700 4.410 13.660 4.710 ;
        RECT 9.700 5.470 13.660 5.770 ;
        RECT 10.705 9.150 13.320 11.150 ;
        RECT 10.705 11.150 12.655 14.060 ;
        RECT 10.755 16.090 12.605 21.460 ;
        RECT 11.330 14.295 12.030 15.850 ;
        RECT 16.400 4.410 20.360 4.710 ;
        RECT 16.400 5.470 20.360 5.770 ;
        RECT 17.405 9.150 20.020 11.150 ;
        RECT 17.405 11.150 19.355 14.060 ;
        RECT 17.455 16.090 19.305 21.460 ;
        RECT 18.030 14.295 18.730 15.850 ;
        RECT 23.100 4.410 27.060 4.710 ;
        RECT 23.100 5.470 27.060 5.770 ;
        RECT 24.105 8.550 26.055 14.060 ;
        RECT 24.155 16.090 26.005 22.060 ;
        RECT 24.730 14.295 25.430 15.850 ;
        RECT 29.800 4.410 33.760 4.710 ;
        RECT 29.800 5.470 33.760 5.770 ;
        RECT 30.805 8.550 32.755 14.060 ;
        RECT 30.855 16.090 32.705 22.060 ;
        RECT 31.430 14.295 32.130 15.850 ;
        RECT 36.500 4.410 40.460 4.710 ;
        RECT 36.500 5.470 40.460 5.770 ;
        RECT 37.505 9.150 40.120 11.150 ;
        RECT 37.505 11.150 39.455 14.060 ;
        RECT 37.555 16.090 39.405 21.460 ;
        RECT 38.130 14.295 38.830 15.850 ;
        RECT 43.200 4.410 47.160 4.710 ;
        RECT 43.200 5.470 47.160 5.770 ;
        RECT 44.205 9.150 46.820 11.150 ;
        RECT 44.205 11.150 46.155 14.060 ;
        RECT 44.255 16.090 46.105 21.460 ;
        RECT 44.830 14.295 45.530 15.850 ;
        RECT 49.900 4.410 53.860 4.710 ;
        RECT 49.900 5.470 53.860 5.770 ;
        RECT 50.905 8.550 52.855 14.060 ;
        RECT 50.955 16.090 52.805 22.060 ;
        RECT 51.530 14.295 52.230 15.850 ;
        RECT 56.230 0.630 56.830 25.660 ;
      LAYER Metal2 ;
        RECT 4.055 14.295 5.905 15.850 ;
        RECT 4.230 3.630 5.730 4.705 ;
        RECT 4.230 5.475 5.730 14.295 ;
        RECT 10.755 14.295 12.605 15.850 ;
        RECT 10.930 3.630 12.430 4.705 ;
        RECT 10.930 5.475 12.430 14.295 ;
        RECT 13.030 9.150 13.320 11.150 ;
        RECT 17.455 14.295 19.305 15.850 ;
        RECT 17.630 3.630 19.130 4.705 ;
        RECT 17.630 5.475 19.130 14.295 ;
        RECT 19.730 9.150 20.020 11.150 ;
        RECT 24.155 14.295 26.005 15.850 ;
        RECT 24.330 3.630 25.830 4.705 ;
        RECT 24.330 5.475 25.830 14.295 ;
        RECT 30.855 14.295 32.705 15.850 ;
        RECT 31.030 3.630 32.530 4.705 ;
        RECT 31.030 5.475 32.530 14.295 ;
        RECT 37.555 14.295 39.405 15.850 ;
        RECT 37.730 3.630 39.230 4.705 ;
        RECT 37.730 5.475 39.230 14.295 ;
        RECT 39.830 9.150 40.120 11.150 ;
        RECT 44.255 14.295 46.105 15.850 ;
        RECT 44.430 3.630 45.930 4.705 ;
        RECT 44.430 5.475 45.930 14.295 ;
        RECT 46.530 9.150 46.820 11.150 ;
        RECT 50.955 14.295 52.805 15.850 ;
        RECT 51.130 3.630 52.630 4.705 ;
        RECT 51.130 5.475 52.630 14.295 ;
  END
END npn_array_detector

END LIBRARY

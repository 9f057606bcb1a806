# npn_array_detector
# written by the gavbias generator (python3 -m gavbias build), do not edit
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO npn_array_detector
  CLASS BLOCK ;
  FOREIGN npn_array_detector 0 0 ;
  ORIGIN 0 0 ;
  SIZE 56.860 BY 27.650 ;
  PIN C1
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 4.055 24.020 52.805 26.020 ;
    END
  END C1
  PIN B1
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 4.005 8.510 52.855 10.510 ;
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
        RECT 10.755 21.420 46.105 23.420 ;
    END
  END C2
  PIN B2
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 10.705 11.110 46.995 13.110 ;
    END
  END B2
  PIN E
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 1.930 1.850 51.500 5.810 ;
    END
  END E
  OBS
      LAYER Metal1 ;
        RECT 0.030 0.630 0.630 27.020 ;
        RECT 0.030 27.020 56.230 27.620 ;
        RECT 1.930 1.850 4.600 5.810 ;
        RECT 4.005 10.510 5.955 16.020 ;
        RECT 4.055 16.255 5.905 17.810 ;
        RECT 4.055 18.050 5.905 24.020 ;
        RECT 5.360 1.850 8.030 5.810 ;
        RECT 8.630 1.850 11.300 5.810 ;
        RECT 10.705 11.110 13.495 13.110 ;
        RECT 10.705 13.110 12.655 16.020 ;
        RECT 10.755 16.255 12.605 17.810 ;
        RECT 10.755 18.050 12.605 23.420 ;
        RECT 12.060 1.850 14.730 5.810 ;
        RECT 15.330 1.850 18.000 5.810 ;
        RECT 17.405 11.110 20.195 13.110 ;
        RECT 17.405 13.110 19.355 16.020 ;
        RECT 17.455 16.255 19.305 17.810 ;
        RECT 17.455 18.050 19.305 23.420 ;
        RECT 18.760 1.850 21.430 5.810 ;
        RECT 22.030 1.850 24.700 5.810 ;
        RECT 24.105 10.510 26.055 16.020 ;
        RECT 24.155 16.255 26.005 17.810 ;
        RECT 24.155 18.050 26.005 24.020 ;
        RECT 25.460 1.850 28.130 5.810 ;
        RECT 28.730 1.850 31.400 5.810 ;
        RECT 30.805 10.510 32.755 16.020 ;
        RECT 30.855 16.255 32.705 17.810 ;
        RECT 30.855 18.050 32.705 24.020 ;
        RECT 32.160 1.850 34.830 5.810 ;
        RECT 35.430 1.850 38.100 5.810 ;
        RECT 37.505 11.110 40.295 13.110 ;
        RECT 37.505 13.110 39.455 16.020 ;
        RECT 37.555 16.255 39.405 17.810 ;
        RECT 37.555 18.050 39.405 23.420 ;
        RECT 38.860 1.850 41.530 5.810 ;
        RECT 42.130 1.850 44.800 5.810 ;
        RECT 44.205 11.110 46.995 13.110 ;
        RECT 44.205 13.110 46.155 16.020 ;
        RECT 44.255 16.255 46.105 17.810 ;
        RECT 44.255 18.050 46.105 23.420 ;
        RECT 45.560 1.850 48.230 5.810 ;
        RECT 48.830 1.850 51.500 5.810 ;
        RECT 50.905 10.510 52.855 16.020 ;
        RECT 50.955 16.255 52.805 17.810 ;
        RECT 50.955 18.050 52.805 24.020 ;
        RECT 52.260 1.850 54.930 5.810 ;
        RECT 56.230 0.630 56.830 27.620 ;
      LAYER Metal2 ;
        RECT 1.930 1.850 4.600 5.810 ;
        RECT 4.055 6.410 8.030 7.910 ;
        RECT 4.055 7.910 5.905 17.810 ;
        RECT 5.360 1.850 8.030 6.410 ;
        RECT 8.630 1.850 11.300 5.810 ;
        RECT 10.755 6.410 14.730 7.910 ;
        RECT 10.755 7.910 12.605 17.810 ;
        RECT 12.060 1.850 14.730 6.410 ;
        RECT 13.205 11.110 13.495 13.110 ;
        RECT 15.330 1.850 18.000 5.810 ;
        RECT 17.455 6.410 21.430 7.910 ;
        RECT 17.455 7.910 19.305 17.810 ;
        RECT 18.760 1.850 21.430 6.410 ;
        RECT 19.905 11.110 20.195 13.110 ;
        RECT 22.030 1.850 24.700 5.810 ;
        RECT 24.155 6.410 28.130 7.910 ;
        RECT 24.155 7.910 26.005 17.810 ;
        RECT 25.460 1.850 28.130 6.410 ;
        RECT 28.730 1.850 31.400 5.810 ;
        RECT 30.855 6.410 34.830 7.910 ;
        RECT 30.855 7.910 32.705 17.810 ;
        RECT 32.160 1.850 34.830 6.410 ;
        RECT 35.430 1.850 38.100 5.810 ;
        RECT 37.555 6.410 41.530 7.910 ;
        RECT 37.555 7.910 39.405 17.810 ;
        RECT 38.860 1.850 41.530 6.410 ;
        RECT 40.005 11.110 40.295 13.110 ;
        RECT 42.130 1.850 44.800 5.810 ;
        RECT 44.255 6.410 48.230 7.910 ;
        RECT 44.255 7.910 46.105 17.810 ;
        RECT 45.560 1.850 48.230 6.410 ;
        RECT 46.705 11.110 46.995 13.110 ;
        RECT 48.830 1.850 51.500 5.810 ;
        RECT 50.955 6.410 54.930 7.910 ;
        RECT 50.955 7.910 52.805 17.810 ;
        RECT 52.260 1.850 54.930 6.410 ;
      LAYER Metal3 ;
        RECT 1.930 1.850 4.600 5.810 ;
        RECT 4.055 6.410 8.030 7.910 ;
        RECT 5.360 1.850 8.030 6.410 ;
        RECT 8.630 1.850 11.300 5.810 ;
        RECT 10.755 6.410 14.730 7.910 ;
        RECT 12.060 1.850 14.730 6.410 ;
        RECT 15.330 1.850 18.000 5.810 ;
        RECT 17.455 6.410 21.430 7.910 ;
        RECT 18.760 1.850 21.430 6.410 ;
        RECT 22.030 1.850 24.700 5.810 ;
        RECT 24.155 6.410 28.130 7.910 ;
        RECT 25.460 1.850 28.130 6.410 ;
        RECT 28.730 1.850 31.400 5.810 ;
        RECT 30.855 6.410 34.830 7.910 ;
        RECT 32.160 1.850 34.830 6.410 ;
        RECT 35.430 1.850 38.100 5.810 ;
        RECT 37.555 6.410 41.530 7.910 ;
        RECT 38.860 1.850 41.530 6.410 ;
        RECT 42.130 1.850 44.800 5.810 ;
        RECT 44.255 6.410 48.230 7.910 ;
        RECT 45.560 1.850 48.230 6.410 ;
        RECT 48.830 1.850 51.500 5.810 ;
        RECT 50.955 6.410 54.930 7.910 ;
        RECT 52.260 1.850 54.930 6.410 ;
  END
END npn_array_detector

END LIBRARY

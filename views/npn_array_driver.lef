# npn_array_driver
# written by the gavbias generator (python3 -m gavbias build), do not edit
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO npn_array_driver
  CLASS BLOCK ;
  FOREIGN npn_array_driver 0 0 ;
  ORIGIN 0 0 ;
  SIZE 101.260 BY 44.450 ;
  PIN C
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 4.055 34.820 97.205 42.820 ;
    END
  END C
  PIN B
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 4.005 24.510 97.255 26.510 ;
    END
  END B
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
        RECT 0.030 0.030 101.230 0.630 ;
    END
  END VSS
  PIN E
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 1.930 1.850 99.330 21.810 ;
    END
  END E
  OBS
      LAYER Metal1 ;
        RECT 0.030 0.630 0.630 43.820 ;
        RECT 0.030 43.820 100.630 44.420 ;
        RECT 1.930 1.850 3.895 21.810 ;
        RECT 4.005 26.510 11.505 29.420 ;
        RECT 4.055 29.655 11.455 31.210 ;
        RECT 4.055 31.460 11.455 34.820 ;
        RECT 4.655 1.850 6.215 21.810 ;
        RECT 6.975 1.850 8.535 21.810 ;
        RECT 9.295 1.850 10.855 21.810 ;
        RECT 11.615 1.850 13.580 21.810 ;
        RECT 14.180 1.850 16.145 21.810 ;
        RECT 16.255 26.510 23.755 29.420 ;
        RECT 16.305 29.655 23.705 31.210 ;
        RECT 16.305 31.460 23.705 34.820 ;
        RECT 16.905 1.850 18.465 21.810 ;
        RECT 19.225 1.850 20.785 21.810 ;
        RECT 21.545 1.850 23.105 21.810 ;
        RECT 23.865 1.850 25.830 21.810 ;
        RECT 26.430 1.850 28.395 21.810 ;
        RECT 28.505 26.510 36.005 29.420 ;
        RECT 28.555 29.655 35.955 31.210 ;
        RECT 28.555 31.460 35.955 34.820 ;
        RECT 29.155 1.850 30.715 21.810 ;
        RECT 31.475 1.850 33.035 21.810 ;
        RECT 33.795 1.850 35.355 21.810 ;
        RECT 36.115 1.850 38.080 21.810 ;
        RECT 38.680 1.850 40.645 21.810 ;
        RECT 40.755 26.510 48.255 29.420 ;
        RECT 40.805 29.655 48.205 31.210 ;
        RECT 40.805 31.460 48.205 34.820 ;
        RECT 41.405 1.850 42.965 21.810 ;
        RECT 43.725 1.850 45.285 21.810 ;
        RECT 46.045 1.850 47.605 21.810 ;
        RECT 48.365 1.850 50.330 21.810 ;
        RECT 50.930 1.850 52.895 21.810 ;
        RECT 53.005 26.510 60.505 29.420 ;
        RECT 53.055 29.655 60.455 31.210 ;
        RECT 53.055 31.460 60.455 34.820 ;
        RECT 53.655 1.850 55.215 21.810 ;
        RECT 55.975 1.850 57.535 21.810 ;
        RECT 58.295 1.850 59.855 21.810 ;
        RECT 60.615 1.850 62.580 21.810 ;
        RECT 63.180 1.850 65.145 21.810 ;
        RECT 65.255 26.510 72.755 29.420 ;
        RECT 65.305 29.655 72.705 31.210 ;
        RECT 65.305 31.460 72.705 34.820 ;
        RECT 65.905 1.850 67.465 21.810 ;
        RECT 68.225 1.850 69.785 21.810 ;
        RECT 70.545 1.850 72.105 21.810 ;
        RECT 72.865 1.850 74.830 21.810 ;
        RECT 75.430 1.850 77.395 21.810 ;
        RECT 77.505 26.510 85.005 29.420 ;
        RECT 77.555 29.655 84.955 31.210 ;
        RECT 77.555 31.460 84.955 34.820 ;
        RECT 78.155 1.850 79.715 21.810 ;
        RECT 80.475 1.850 82.035 21.810 ;
        RECT 82.795 1.850 84.355 21.810 ;
        RECT 85.115 1.850 87.080 21.810 ;
        RECT 87.680 1.850 89.645 21.810 ;
        RECT 89.755 26.510 97.255 29.420 ;
        RECT 89.805 29.655 97.205 31.210 ;
        RECT 89.805 31.460 97.205 34.820 ;
        RECT 90.405 1.850 91.965 21.810 ;
        RECT 92.725 1.850 94.285 21.810 ;
        RECT 95.045 1.850 96.605 21.810 ;
        RECT 97.365 1.850 99.330 21.810 ;
        RECT 100.630 0.630 101.230 44.420 ;
      LAYER Metal2 ;
        RECT 1.930 1.850 3.895 21.810 ;
        RECT 4.055 22.410 11.455 31.210 ;
        RECT 4.655 1.850 6.215 22.410 ;
        RECT 6.975 1.850 8.535 21.810 ;
        RECT 9.295 1.850 10.855 22.410 ;
        RECT 11.615 1.850 13.580 21.810 ;
        RECT 14.180 1.850 16.145 21.810 ;
        RECT 16.305 22.410 23.705 31.210 ;
        RECT 16.905 1.850 18.465 22.410 ;
        RECT 19.225 1.850 20.785 21.810 ;
        RECT 21.545 1.850 23.105 22.410 ;
        RECT 23.865 1.850 25.830 21.810 ;
        RECT 26.430 1.850 28.395 21.810 ;
        RECT 28.555 22.410 35.955 31.210 ;
        RECT 29.155 1.850 30.715 22.410 ;
        RECT 31.475 1.850 33.035 21.810 ;
        RECT 33.795 1.850 35.355 22.410 ;
        RECT 36.115 1.850 38.080 21.810 ;
        RECT 38.680 1.850 40.645 21.810 ;
        RECT 40.805 22.410 48.205 31.210 ;
        RECT 41.405 1.850 42.965 22.410 ;
        RECT 43.725 1.850 45.285 21.810 ;
        RECT 46.045 1.850 47.605 22.410 ;
        RECT 48.365 1.850 50.330 21.810 ;
        RECT 50.930 1.850 52.895 21.810 ;
        RECT 53.055 22.410 60.455 31.210 ;
        RECT 53.655 1.850 55.215 22.410 ;
        RECT 55.975 1.850 57.535 21.810 ;
        RECT 58.295 1.850 59.855 22.410 ;
        RECT 60.615 1.850 62.580 21.810 ;
        RECT 63.180 1.850 65.145 21.810 ;
        RECT 65.305 22.410 72.705 31.210 ;
        RECT 65.905 1.850 67.465 22.410 ;
        RECT 68.225 1.850 69.785 21.810 ;
        RECT 70.545 1.850 72.105 22.410 ;
        RECT 72.865 1.850 74.830 21.810 ;
        RECT 75.430 1.850 77.395 21.810 ;
        RECT 77.555 22.410 84.955 31.210 ;
        RECT 78.155 1.850 79.715 22.410 ;
        RECT 80.475 1.850 82.035 21.810 ;
        RECT 82.795 1.850 84.355 22.410 ;
        RECT 85.115 1.850 87.080 21.810 ;
        RECT 87.680 1.850 89.645 21.810 ;
        RECT 89.805 22.410 97.205 31.210 ;
        RECT 90.405 1.850 91.965 22.410 ;
        RECT 92.725 1.850 94.285 21.810 ;
        RECT 95.045 1.850 96.605 22.410 ;
        RECT 97.365 1.850 99.330 21.810 ;
      LAYER Metal3 ;
        RECT 1.930 1.850 3.895 21.810 ;
        RECT 4.055 22.410 11.455 23.910 ;
        RECT 4.655 1.850 6.215 22.410 ;
        RECT 6.975 1.850 8.535 21.810 ;
        RECT 9.295 1.850 10.855 22.410 ;
        RECT 11.615 1.850 13.580 21.810 ;
        RECT 14.180 1.850 16.145 21.810 ;
        RECT 16.305 22.410 23.705 23.910 ;
        RECT 16.905 1.850 18.465 22.410 ;
        RECT 19.225 1.850 20.785 21.810 ;
        RECT 21.545 1.850 23.105 22.410 ;
        RECT 23.865 1.850 25.830 21.810 ;
        RECT 26.430 1.850 28.395 21.810 ;
        RECT 28.555 22.410 35.955 23.910 ;
        RECT 29.155 1.850 30.715 22.410 ;
        RECT 31.475 1.850 33.035 21.810 ;
        RECT 33.795 1.850 35.355 22.410 ;
        RECT 36.115 1.850 38.080 21.810 ;
        RECT 38.680 1.850 40.645 21.810 ;
        RECT 40.805 22.410 48.205 23.910 ;
        RECT 41.405 1.850 42.965 22.410 ;
        RECT 43.725 1.850 45.285 21.810 ;
        RECT 46.045 1.850 47.605 22.410 ;
        RECT 48.365 1.850 50.330 21.810 ;
        RECT 50.930 1.850 52.895 21.810 ;
        RECT 53.055 22.410 60.455 23.910 ;
        RECT 53.655 1.850 55.215 22.410 ;
        RECT 55.975 1.850 57.535 21.810 ;
        RECT 58.295 1.850 59.855 22.410 ;
        RECT 60.615 1.850 62.580 21.810 ;
        RECT 63.180 1.850 65.145 21.810 ;
        RECT 65.305 22.410 72.705 23.910 ;
        RECT 65.905 1.850 67.465 22.410 ;
        RECT 68.225 1.850 69.785 21.810 ;
        RECT 70.545 1.850 72.105 22.410 ;
        RECT 72.865 1.850 74.830 21.810 ;
        RECT 75.430 1.850 77.395 21.810 ;
        RECT 77.555 22.410 84.955 23.910 ;
        RECT 78.155 1.850 79.715 22.410 ;
        RECT 80.475 1.850 82.035 21.810 ;
        RECT 82.795 1.850 84.355 22.410 ;
        RECT 85.115 1.850 87.080 21.810 ;
        RECT 87.680 1.850 89.645 21.810 ;
        RECT 89.805 22.410 97.205 23.910 ;
        RECT 90.405 1.850 91.965 22.410 ;
        RECT 92.725 1.850 94.285 21.810 ;
        RECT 95.045 1.850 96.605 22.410 ;
        RECT 97.365 1.850 99.330 21.810 ;
  END
END npn_array_driver

END LIBRARY

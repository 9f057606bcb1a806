# npn_array_driver
# written by the gavbias generator (python3 -m gavbias build), do not edit
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO npn_array_driver
  CLASS BLOCK ;
  FOREIGN npn_array_driver 0 0 ;
  ORIGIN 0 0 ;
  SIZE 101.260 BY 27.450 ;
  PIN C
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 4.055 23.820 97.205 25.820 ;
    END
  END C
  PIN B
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 4.005 13.510 97.255 15.510 ;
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
      LAYER Metal2 ;
        RECT 7.005 1.630 94.255 3.630 ;
    END
  END E
  OBS
      LAYER Metal1 ;
        RECT 0.030 0.630 0.630 26.820 ;
        RECT 0.030 26.820 100.630 27.420 ;
        RECT 4.005 15.510 11.505 18.420 ;
        RECT 4.055 20.460 11.455 23.820 ;
        RECT 4.630 18.655 5.330 20.210 ;
        RECT 6.150 4.410 46.110 4.710 ;
        RECT 6.150 5.470 46.110 5.770 ;
        RECT 6.150 6.730 46.110 7.030 ;
        RECT 6.150 7.790 46.110 8.090 ;
        RECT 6.150 9.050 46.110 9.350 ;
        RECT 6.150 10.110 46.110 10.410 ;
        RECT 6.150 11.370 46.110 11.670 ;
        RECT 6.150 12.430 46.110 12.730 ;
        RECT 6.480 18.655 7.180 20.210 ;
        RECT 8.330 18.655 9.030 20.210 ;
        RECT 10.180 18.655 10.880 20.210 ;
        RECT 16.255 15.510 23.755 18.420 ;
        RECT 16.305 20.460 23.705 23.820 ;
        RECT 16.880 18.655 17.580 20.210 ;
        RECT 18.730 18.655 19.430 20.210 ;
        RECT 20.580 18.655 21.280 20.210 ;
        RECT 22.430 18.655 23.130 20.210 ;
        RECT 28.505 15.510 36.005 18.420 ;
        RECT 28.555 20.460 35.955 23.820 ;
        RECT 29.130 18.655 29.830 20.210 ;
        RECT 30.980 18.655 31.680 20.210 ;
        RECT 32.830 18.655 33.530 20.210 ;
        RECT 34.680 18.655 35.380 20.210 ;
        RECT 40.755 15.510 48.255 18.420 ;
        RECT 40.805 20.460 48.205 23.820 ;
        RECT 41.380 18.655 42.080 20.210 ;
        RECT 43.230 18.655 43.930 20.210 ;
        RECT 45.080 18.655 45.780 20.210 ;
        RECT 46.930 18.655 47.630 20.210 ;
        RECT 53.005 15.510 60.505 18.420 ;
        RECT 53.055 20.460 60.455 23.820 ;
        RECT 53.630 18.655 54.330 20.210 ;
        RECT 55.150 4.410 95.110 4.710 ;
        RECT 55.150 5.470 95.110 5.770 ;
        RECT 55.150 6.730 95.110 7.030 ;
        RECT 55.150 7.790 95.110 8.090 ;
        RECT 55.150 9.050 95.110 9.350 ;
        RECT 55.150 10.110 95.110 10.410 ;
        RECT 55.150 11.370 95.110 11.670 ;
        RECT 55.150 12.430 95.110 12.730 ;
        RECT 55.480 18.655 56.180 20.210 ;
        RECT 57.330 18.655 58.030 20.210 ;
        RECT 59.180 18.655 59.880 20.210 ;
        RECT 65.255 15.510 72.755 18.420 ;
        RECT 65.305 20.460 72.705 23.820 ;
        RECT 65.880 18.655 66.580 20.210 ;
        RECT 67.730 18.655 68.430 20.210 ;
        RECT 69.580 18.655 70.280 20.210 ;
        RECT 71.430 18.655 72.130 20.210 ;
        RECT 77.505 15.510 85.005 18.420 ;
        RECT 77.555 20.460 84.955 23.820 ;
        RECT 78.130 18.655 78.830 20.210 ;
        RECT 79.980 18.655 80.680 20.210 ;
        RECT 81.830 18.655 82.530 20.210 ;
        RECT 83.680 18.655 84.380 20.210 ;
        RECT 89.755 15.510 97.255 18.420 ;
        RECT 89.805 20.460 97.205 23.820 ;
        RECT 90.380 18.655 91.080 20.210 ;
        RECT 92.230 18.655 92.930 20.210 ;
        RECT 94.080 18.655 94.780 20.210 ;
        RECT 95.930 18.655 96.630 20.210 ;
        RECT 100.630 0.630 101.230 27.420 ;
      LAYER Metal2 ;
        RECT 4.055 18.655 11.455 20.210 ;
        RECT 7.005 3.630 8.505 11.665 ;
        RECT 7.005 12.435 8.505 18.655 ;
        RECT 16.305 18.655 23.705 20.210 ;
        RECT 19.255 3.630 20.755 9.345 ;
        RECT 19.255 10.115 20.755 18.655 ;
        RECT 28.555 18.655 35.955 20.210 ;
        RECT 31.505 3.630 33.005 7.025 ;
        RECT 31.505 7.795 33.005 18.655 ;
        RECT 40.805 18.655 48.205 20.210 ;
        RECT 43.755 3.630 45.255 4.705 ;
        RECT 43.755 5.475 45.255 18.655 ;
        RECT 53.055 18.655 60.455 20.210 ;
        RECT 56.005 3.630 57.505 11.665 ;
        RECT 56.005 12.435 57.505 18.655 ;
        RECT 65.305 18.655 72.705 20.210 ;
        RECT 68.255 3.630 69.755 9.345 ;
        RECT 68.255 10.115 69.755 18.655 ;
        RECT 77.555 18.655 84.955 20.210 ;
        RECT 80.505 3.630 82.005 7.025 ;
        RECT 80.505 7.795 82.005 18.655 ;
        RECT 89.805 18.655 97.205 20.210 ;
        RECT 92.755 3.630 94.255 4.705 ;
        RECT 92.755 5.475 94.255 18.655 ;
  END
END npn_array_driver

END LIBRARY

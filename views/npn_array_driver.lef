# npn_array_driver
# written by the gavbias generator (python3 -m gavbias build), do not edit
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO npn_array_driver
  CLASS BLOCK ;
  FOREIGN npn_array_driver 0 0 ;
  ORIGIN 0 0 ;
  SIZE 101.260 BY 36.730 ;
  PIN C
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 4.055 33.100 97.205 35.100 ;
    END
  END C
  PIN B
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 4.005 22.790 97.255 24.790 ;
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
        RECT 6.150 1.630 95.110 3.630 ;
    END
  END E
  OBS
      LAYER Metal1 ;
        RECT 0.030 0.630 0.630 36.100 ;
        RECT 0.030 36.100 100.630 36.700 ;
        RECT 4.005 24.790 11.505 27.700 ;
        RECT 4.055 29.740 11.455 33.100 ;
        RECT 4.630 27.935 5.330 29.490 ;
        RECT 6.150 4.410 46.110 4.710 ;
        RECT 6.150 5.470 46.110 5.770 ;
        RECT 6.150 6.730 46.110 7.030 ;
        RECT 6.150 7.790 46.110 8.090 ;
        RECT 6.150 9.050 46.110 9.350 ;
        RECT 6.150 10.110 46.110 10.410 ;
        RECT 6.150 11.370 46.110 11.670 ;
        RECT 6.150 12.430 46.110 12.730 ;
        RECT 6.150 13.690 46.110 13.990 ;
        RECT 6.150 14.750 46.110 15.050 ;
        RECT 6.150 16.010 46.110 16.310 ;
        RECT 6.150 17.070 46.110 17.370 ;
        RECT 6.150 18.330 46.110 18.630 ;
        RECT 6.150 19.390 46.110 19.690 ;
        RECT 6.150 20.650 46.110 20.950 ;
        RECT 6.150 21.710 46.110 22.010 ;
        RECT 6.480 27.935 7.180 29.490 ;
        RECT 8.330 27.935 9.030 29.490 ;
        RECT 10.180 27.935 10.880 29.490 ;
        RECT 16.255 24.790 23.755 27.700 ;
        RECT 16.305 29.740 23.705 33.100 ;
        RECT 16.880 27.935 17.580 29.490 ;
        RECT 18.730 27.935 19.430 29.490 ;
        RECT 20.580 27.935 21.280 29.490 ;
        RECT 22.430 27.935 23.130 29.490 ;
        RECT 28.505 24.790 36.005 27.700 ;
        RECT 28.555 29.740 35.955 33.100 ;
        RECT 29.130 27.935 29.830 29.490 ;
        RECT 30.980 27.935 31.680 29.490 ;
        RECT 32.830 27.935 33.530 29.490 ;
        RECT 34.680 27.935 35.380 29.490 ;
        RECT 40.755 24.790 48.255 27.700 ;
        RECT 40.805 29.740 48.205 33.100 ;
        RECT 41.380 27.935 42.080 29.490 ;
        RECT 43.230 27.935 43.930 29.490 ;
        RECT 45.080 27.935 45.780 29.490 ;
        RECT 46.930 27.935 47.630 29.490 ;
        RECT 53.005 24.790 60.505 27.700 ;
        RECT 53.055 29.740 60.455 33.100 ;
        RECT 53.630 27.935 54.330 29.490 ;
        RECT 55.150 4.410 95.110 4.710 ;
        RECT 55.150 5.470 95.110 5.770 ;
        RECT 55.150 6.730 95.110 7.030 ;
        RECT 55.150 7.790 95.110 8.090 ;
        RECT 55.150 9.050 95.110 9.350 ;
        RECT 55.150 10.110 95.110 10.410 ;
        RECT 55.150 11.370 95.110 11.670 ;
        RECT 55.150 12.430 95.110 12.730 ;
        RECT 55.150 13.690 95.110 13.990 ;
        RECT 55.150 14.750 95.110 15.050 ;
        RECT 55.150 16.010 95.110 16.310 ;
        RECT 55.150 17.070 95.110 17.370 ;
        RECT 55.150 18.330 95.110 18.630 ;
        RECT 55.150 19.390 95.110 19.690 ;
        RECT 55.150 20.650 95.110 20.950 ;
        RECT 55.150 21.710 95.110 22.010 ;
        RECT 55.480 27.935 56.180 29.490 ;
        RECT 57.330 27.935 58.030 29.490 ;
        RECT 59.180 27.935 59.880 29.490 ;
        RECT 65.255 24.790 72.755 27.700 ;
        RECT 65.305 29.740 72.705 33.100 ;
        RECT 65.880 27.935 66.580 29.490 ;
        RECT 67.730 27.935 68.430 29.490 ;
        RECT 69.580 27.935 70.280 29.490 ;
        RECT 71.430 27.935 72.130 29.490 ;
        RECT 77.505 24.790 85.005 27.700 ;
        RECT 77.555 29.740 84.955 33.100 ;
        RECT 78.130 27.935 78.830 29.490 ;
        RECT 79.980 27.935 80.680 29.490 ;
        RECT 81.830 27.935 82.530 29.490 ;
        RECT 83.680 27.935 84.380 29.490 ;
        RECT 89.755 24.790 97.255 27.700 ;
        RECT 89.805 29.740 97.205 33.100 ;
        RECT 90.380 27.935 91.080 29.490 ;
        RECT 92.230 27.935 92.930 29.490 ;
        RECT 94.080 27.935 94.780 29.490 ;
        RECT 95.930 27.935 96.630 29.490 ;
        RECT 100.630 0.630 101.230 36.700 ;
      LAYER Metal2 ;
        RECT 4.055 27.935 11.455 29.490 ;
        RECT 6.150 3.630 7.650 20.945 ;
        RECT 6.150 21.715 7.650 27.935 ;
        RECT 8.250 3.630 9.750 18.625 ;
        RECT 8.250 19.395 9.750 27.935 ;
        RECT 16.305 27.935 23.705 29.490 ;
        RECT 18.205 3.630 19.705 16.305 ;
        RECT 18.205 17.075 19.705 27.935 ;
        RECT 20.305 3.630 21.805 13.985 ;
        RECT 20.305 14.755 21.805 27.935 ;
        RECT 28.555 27.935 35.955 29.490 ;
        RECT 30.455 3.630 31.955 11.665 ;
        RECT 30.455 12.435 31.955 27.935 ;
        RECT 32.555 3.630 34.055 9.345 ;
        RECT 32.555 10.115 34.055 27.935 ;
        RECT 40.805 27.935 48.205 29.490 ;
        RECT 42.510 3.630 44.010 7.025 ;
        RECT 42.510 7.795 44.010 27.935 ;
        RECT 44.610 3.630 46.110 4.705 ;
        RECT 44.610 5.475 46.110 27.935 ;
        RECT 53.055 27.935 60.455 29.490 ;
        RECT 55.150 3.630 56.650 20.945 ;
        RECT 55.150 21.715 56.650 27.935 ;
        RECT 57.250 3.630 58.750 18.625 ;
        RECT 57.250 19.395 58.750 27.935 ;
        RECT 65.305 27.935 72.705 29.490 ;
        RECT 67.205 3.630 68.705 16.305 ;
        RECT 67.205 17.075 68.705 27.935 ;
        RECT 69.305 3.630 70.805 13.985 ;
        RECT 69.305 14.755 70.805 27.935 ;
        RECT 77.555 27.935 84.955 29.490 ;
        RECT 79.455 3.630 80.955 11.665 ;
        RECT 79.455 12.435 80.955 27.935 ;
        RECT 81.555 3.630 83.055 9.345 ;
        RECT 81.555 10.115 83.055 27.935 ;
        RECT 89.805 27.935 97.205 29.490 ;
        RECT 91.510 3.630 93.010 7.025 ;
        RECT 91.510 7.795 93.010 27.935 ;
        RECT 93.610 3.630 95.110 4.705 ;
        RECT 93.610 5.475 95.110 27.935 ;
  END
END npn_array_driver

END LIBRARY

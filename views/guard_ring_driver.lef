# guard_ring_driver
# written by the gavbias generator (python3 -m gavbias build), do not edit
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO guard_ring_driver
  CLASS BLOCK ;
  FOREIGN guard_ring_driver 0 0 ;
  ORIGIN 0 0 ;
  SIZE 108.900 BY 44.370 ;
  PIN C
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 7.875 36.920 101.025 38.920 ;
    END
  END C
  PIN B
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 7.825 26.610 101.075 28.610 ;
    END
  END B
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
        RECT 2.220 2.220 106.680 2.820 ;
    END
  END VSS
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal1 ;
        RECT 0.310 0.310 108.590 0.910 ;
    END
  END VDD
  PIN E
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 9.970 5.450 98.930 7.450 ;
    END
  END E
  OBS
      LAYER Metal1 ;
        RECT 0.310 0.910 0.910 43.460 ;
        RECT 0.310 43.460 107.990 44.060 ;
        RECT 2.220 2.820 2.820 41.550 ;
        RECT 2.220 41.550 106.080 42.150 ;
        RECT 3.850 3.850 105.050 4.450 ;
        RECT 3.850 4.450 4.450 39.920 ;
        RECT 3.850 39.920 104.450 40.520 ;
        RECT 7.825 28.610 15.325 31.520 ;
        RECT 7.875 33.560 15.275 36.920 ;
        RECT 8.450 31.755 9.150 33.310 ;
        RECT 9.970 8.230 49.930 8.530 ;
        RECT 9.970 9.290 49.930 9.590 ;
        RECT 9.970 10.550 49.930 10.850 ;
        RECT 9.970 11.610 49.930 11.910 ;
        RECT 9.970 12.870 49.930 13.170 ;
        RECT 9.970 13.930 49.930 14.230 ;
        RECT 9.970 15.190 49.930 15.490 ;
        RECT 9.970 16.250 49.930 16.550 ;
        RECT 9.970 17.510 49.930 17.810 ;
        RECT 9.970 18.570 49.930 18.870 ;
        RECT 9.970 19.830 49.930 20.130 ;
        RECT 9.970 20.890 49.930 21.190 ;
        RECT 9.970 22.150 49.930 22.450 ;
        RECT 9.970 23.210 49.930 23.510 ;
        RECT 9.970 24.470 49.930 24.770 ;
        RECT 9.970 25.530 49.930 25.830 ;
        RECT 10.300 31.755 11.000 33.310 ;
        RECT 12.150 31.755 12.850 33.310 ;
        RECT 14.000 31.755 14.700 33.310 ;
        RECT 20.075 28.610 27.575 31.520 ;
        RECT 20.125 33.560 27.525 36.920 ;
        RECT 20.700 31.755 21.400 33.310 ;
        RECT 22.550 31.755 23.250 33.310 ;
        RECT 24.400 31.755 25.100 33.310 ;
        RECT 26.250 31.755 26.950 33.310 ;
        RECT 32.325 28.610 39.825 31.520 ;
        RECT 32.375 33.560 39.775 36.920 ;
        RECT 32.950 31.755 33.650 33.310 ;
        RECT 34.800 31.755 35.500 33.310 ;
        RECT 36.650 31.755 37.350 33.310 ;
        RECT 38.500 31.755 39.200 33.310 ;
        RECT 44.575 28.610 52.075 31.520 ;
        RECT 44.625 33.560 52.025 36.920 ;
        RECT 45.200 31.755 45.900 33.310 ;
        RECT 47.050 31.755 47.750 33.310 ;
        RECT 48.900 31.755 49.600 33.310 ;
        RECT 50.750 31.755 51.450 33.310 ;
        RECT 53.450 2.820 55.450 3.850 ;
        RECT 56.825 28.610 64.325 31.520 ;
        RECT 56.875 33.560 64.275 36.920 ;
        RECT 57.450 31.755 58.150 33.310 ;
        RECT 58.970 8.230 98.930 8.530 ;
        RECT 58.970 9.290 98.930 9.590 ;
        RECT 58.970 10.550 98.930 10.850 ;
        RECT 58.970 11.610 98.930 11.910 ;
        RECT 58.970 12.870 98.930 13.170 ;
        RECT 58.970 13.930 98.930 14.230 ;
        RECT 58.970 15.190 98.930 15.490 ;
        RECT 58.970 16.250 98.930 16.550 ;
        RECT 58.970 17.510 98.930 17.810 ;
        RECT 58.970 18.570 98.930 18.870 ;
        RECT 58.970 19.830 98.930 20.130 ;
        RECT 58.970 20.890 98.930 21.190 ;
        RECT 58.970 22.150 98.930 22.450 ;
        RECT 58.970 23.210 98.930 23.510 ;
        RECT 58.970 24.470 98.930 24.770 ;
        RECT 58.970 25.530 98.930 25.830 ;
        RECT 59.300 31.755 60.000 33.310 ;
        RECT 61.150 31.755 61.850 33.310 ;
        RECT 63.000 31.755 63.700 33.310 ;
        RECT 69.075 28.610 76.575 31.520 ;
        RECT 69.125 33.560 76.525 36.920 ;
        RECT 69.700 31.755 70.400 33.310 ;
        RECT 71.550 31.755 72.250 33.310 ;
        RECT 73.400 31.755 74.100 33.310 ;
        RECT 75.250 31.755 75.950 33.310 ;
        RECT 81.325 28.610 88.825 31.520 ;
        RECT 81.375 33.560 88.775 36.920 ;
        RECT 81.950 31.755 82.650 33.310 ;
        RECT 83.800 31.755 84.500 33.310 ;
        RECT 85.650 31.755 86.350 33.310 ;
        RECT 87.500 31.755 88.200 33.310 ;
        RECT 93.575 28.610 101.075 31.520 ;
        RECT 93.625 33.560 101.025 36.920 ;
        RECT 94.200 31.755 94.900 33.310 ;
        RECT 96.050 31.755 96.750 33.310 ;
        RECT 97.900 31.755 98.600 33.310 ;
        RECT 99.750 31.755 100.450 33.310 ;
        RECT 104.450 4.450 105.050 40.520 ;
        RECT 106.080 2.820 106.680 42.150 ;
        RECT 107.990 0.910 108.590 44.060 ;
      LAYER Metal2 ;
        RECT 7.875 31.755 15.275 33.310 ;
        RECT 9.970 7.450 11.470 24.765 ;
        RECT 9.970 25.535 11.470 31.755 ;
        RECT 12.070 7.450 13.570 22.445 ;
        RECT 12.070 23.215 13.570 31.755 ;
        RECT 20.125 31.755 27.525 33.310 ;
        RECT 22.025 7.450 23.525 20.125 ;
        RECT 22.025 20.895 23.525 31.755 ;
        RECT 24.125 7.450 25.625 17.805 ;
        RECT 24.125 18.575 25.625 31.755 ;
        RECT 32.375 31.755 39.775 33.310 ;
        RECT 34.275 7.450 35.775 15.485 ;
        RECT 34.275 16.255 35.775 31.755 ;
        RECT 36.375 7.450 37.875 13.165 ;
        RECT 36.375 13.935 37.875 31.755 ;
        RECT 44.625 31.755 52.025 33.310 ;
        RECT 46.330 7.450 47.830 10.845 ;
        RECT 46.330 11.615 47.830 31.755 ;
        RECT 48.430 7.450 49.930 8.525 ;
        RECT 48.430 9.295 49.930 31.755 ;
        RECT 56.875 31.755 64.275 33.310 ;
        RECT 58.970 7.450 60.470 24.765 ;
        RECT 58.970 25.535 60.470 31.755 ;
        RECT 61.070 7.450 62.570 22.445 ;
        RECT 61.070 23.215 62.570 31.755 ;
        RECT 69.125 31.755 76.525 33.310 ;
        RECT 71.025 7.450 72.525 20.125 ;
        RECT 71.025 20.895 72.525 31.755 ;
        RECT 73.125 7.450 74.625 17.805 ;
        RECT 73.125 18.575 74.625 31.755 ;
        RECT 81.375 31.755 88.775 33.310 ;
        RECT 83.275 7.450 84.775 15.485 ;
        RECT 83.275 16.255 84.775 31.755 ;
        RECT 85.375 7.450 86.875 13.165 ;
        RECT 85.375 13.935 86.875 31.755 ;
        RECT 93.625 31.755 101.025 33.310 ;
        RECT 95.330 7.450 96.830 10.845 ;
        RECT 95.330 11.615 96.830 31.755 ;
        RECT 97.430 7.450 98.930 8.525 ;
        RECT 97.430 9.295 98.930 31.755 ;
  END
END guard_ring_driver

END LIBRARY

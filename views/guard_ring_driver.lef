# guard_ring_driver
# written by the gavbias generator (python3 -m gavbias build), do not edit
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO guard_ring_driver
  CLASS BLOCK ;
  FOREIGN guard_ring_driver 0 0 ;
  ORIGIN 0 0 ;
  SIZE 108.900 BY 35.090 ;
  PIN C
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 7.875 27.640 101.025 29.640 ;
    END
  END C
  PIN B
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 7.825 17.330 101.075 19.330 ;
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
        RECT 10.825 5.450 98.075 7.450 ;
    END
  END E
  OBS
      LAYER Metal1 ;
        RECT 0.310 0.910 0.910 34.180 ;
        RECT 0.310 34.180 107.990 34.780 ;
        RECT 2.220 2.820 2.820 32.270 ;
        RECT 2.220 32.270 106.080 32.870 ;
        RECT 3.850 3.850 105.050 4.450 ;
        RECT 3.850 4.450 4.450 30.640 ;
        RECT 3.850 30.640 104.450 31.240 ;
        RECT 7.825 19.330 15.325 22.240 ;
        RECT 7.875 24.280 15.275 27.640 ;
        RECT 8.450 22.475 9.150 24.030 ;
        RECT 9.970 8.230 49.930 8.530 ;
        RECT 9.970 9.290 49.930 9.590 ;
        RECT 9.970 10.550 49.930 10.850 ;
        RECT 9.970 11.610 49.930 11.910 ;
        RECT 9.970 12.870 49.930 13.170 ;
        RECT 9.970 13.930 49.930 14.230 ;
        RECT 9.970 15.190 49.930 15.490 ;
        RECT 9.970 16.250 49.930 16.550 ;
        RECT 10.300 22.475 11.000 24.030 ;
        RECT 12.150 22.475 12.850 24.030 ;
        RECT 14.000 22.475 14.700 24.030 ;
        RECT 20.075 19.330 27.575 22.240 ;
        RECT 20.125 24.280 27.525 27.640 ;
        RECT 20.700 22.475 21.400 24.030 ;
        RECT 22.550 22.475 23.250 24.030 ;
        RECT 24.400 22.475 25.100 24.030 ;
        RECT 26.250 22.475 26.950 24.030 ;
        RECT 32.325 19.330 39.825 22.240 ;
        RECT 32.375 24.280 39.775 27.640 ;
        RECT 32.950 22.475 33.650 24.030 ;
        RECT 34.800 22.475 35.500 24.030 ;
        RECT 36.650 22.475 37.350 24.030 ;
        RECT 38.500 22.475 39.200 24.030 ;
        RECT 44.575 19.330 52.075 22.240 ;
        RECT 44.625 24.280 52.025 27.640 ;
        RECT 45.200 22.475 45.900 24.030 ;
        RECT 47.050 22.475 47.750 24.030 ;
        RECT 48.900 22.475 49.600 24.030 ;
        RECT 50.750 22.475 51.450 24.030 ;
        RECT 53.450 2.820 55.450 3.850 ;
        RECT 56.825 19.330 64.325 22.240 ;
        RECT 56.875 24.280 64.275 27.640 ;
        RECT 57.450 22.475 58.150 24.030 ;
        RECT 58.970 8.230 98.930 8.530 ;
        RECT 58.970 9.290 98.930 9.590 ;
        RECT 58.970 10.550 98.930 10.850 ;
        RECT 58.970 11.610 98.930 11.910 ;
        RECT 58.970 12.870 98.930 13.170 ;
        RECT 58.970 13.930 98.930 14.230 ;
        RECT 58.970 15.190 98.930 15.490 ;
        RECT 58.970 16.250 98.930 16.550 ;
        RECT 59.300 22.475 60.000 24.030 ;
        RECT 61.150 22.475 61.850 24.030 ;
        RECT 63.000 22.475 63.700 24.030 ;
        RECT 69.075 19.330 76.575 22.240 ;
        RECT 69.125 24.280 76.525 27.640 ;
        RECT 69.700 22.475 70.400 24.030 ;
        RECT 71.550 22.475 72.250 24.030 ;
        RECT 73.400 22.475 74.100 24.030 ;
        RECT 75.250 22.475 75.950 24.030 ;
        RECT 81.325 19.330 88.825 22.240 ;
        RECT 81.375 24.280 88.775 27.640 ;
        RECT 81.950 22.475 82.650 24.030 ;
        RECT 83.800 22.475 84.500 24.030 ;
        RECT 85.650 22.475 86.350 24.030 ;
        RECT 87.500 22.475 88.200 24.030 ;
        RECT 93.575 19.330 101.075 22.240 ;
        RECT 93.625 24.280 101.025 27.640 ;
        RECT 94.200 22.475 94.900 24.030 ;
        RECT 96.050 22.475 96.750 24.030 ;
        RECT 97.900 22.475 98.600 24.030 ;
        RECT 99.750 22.475 100.450 24.030 ;
        RECT 104.450 4.450 105.050 31.240 ;
        RECT 106.080 2.820 106.680 32.870 ;
        RECT 107.990 0.910 108.590 34.780 ;
      LAYER Metal2 ;
        RECT 7.875 22.475 15.275 24.030 ;
        RECT 10.825 7.450 12.325 15.485 ;
        RECT 10.825 16.255 12.325 22.475 ;
        RECT 20.125 22.475 27.525 24.030 ;
        RECT 23.075 7.450 24.575 13.165 ;
        RECT 23.075 13.935 24.575 22.475 ;
        RECT 32.375 22.475 39.775 24.030 ;
        RECT 35.325 7.450 36.825 10.845 ;
        RECT 35.325 11.615 36.825 22.475 ;
        RECT 44.625 22.475 52.025 24.030 ;
        RECT 47.575 7.450 49.075 8.525 ;
        RECT 47.575 9.295 49.075 22.475 ;
        RECT 56.875 22.475 64.275 24.030 ;
        RECT 59.825 7.450 61.325 15.485 ;
        RECT 59.825 16.255 61.325 22.475 ;
        RECT 69.125 22.475 76.525 24.030 ;
        RECT 72.075 7.450 73.575 13.165 ;
        RECT 72.075 13.935 73.575 22.475 ;
        RECT 81.375 22.475 88.775 24.030 ;
        RECT 84.325 7.450 85.825 10.845 ;
        RECT 84.325 11.615 85.825 22.475 ;
        RECT 93.625 22.475 101.025 24.030 ;
        RECT 96.575 7.450 98.075 8.525 ;
        RECT 96.575 9.295 98.075 22.475 ;
  END
END guard_ring_driver

END LIBRARY

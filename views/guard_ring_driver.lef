# guard_ring_driver
# written by the gavbias generator (python3 -m gavbias build), do not edit
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO guard_ring_driver
  CLASS BLOCK ;
  FOREIGN guard_ring_driver 0 0 ;
  ORIGIN 0 0 ;
  SIZE 108.900 BY 52.090 ;
  PIN C
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 7.875 38.640 101.025 46.640 ;
    END
  END C
  PIN B
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 7.825 28.330 101.075 30.330 ;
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
      LAYER Metal4 ;
        RECT 5.750 5.670 103.150 25.630 ;
    END
  END E
  OBS
      LAYER Metal1 ;
        RECT 0.310 0.910 0.910 51.180 ;
        RECT 0.310 51.180 107.990 51.780 ;
        RECT 2.220 2.820 2.820 49.270 ;
        RECT 2.220 49.270 106.080 49.870 ;
        RECT 3.850 3.850 105.050 4.450 ;
        RECT 3.850 4.450 4.450 47.640 ;
        RECT 3.850 47.640 104.450 48.240 ;
        RECT 5.750 5.670 7.715 25.630 ;
        RECT 7.825 30.330 15.325 33.240 ;
        RECT 7.875 33.475 15.275 35.030 ;
        RECT 7.875 35.280 15.275 38.640 ;
        RECT 8.475 5.670 10.035 25.630 ;
        RECT 10.795 5.670 12.355 25.630 ;
        RECT 13.115 5.670 14.675 25.630 ;
        RECT 15.435 5.670 17.400 25.630 ;
        RECT 18.000 5.670 19.965 25.630 ;
        RECT 20.075 30.330 27.575 33.240 ;
        RECT 20.125 33.475 27.525 35.030 ;
        RECT 20.125 35.280 27.525 38.640 ;
        RECT 20.725 5.670 22.285 25.630 ;
        RECT 23.045 5.670 24.605 25.630 ;
        RECT 25.365 5.670 26.925 25.630 ;
        RECT 27.685 5.670 29.650 25.630 ;
        RECT 30.250 5.670 32.215 25.630 ;
        RECT 32.325 30.330 39.825 33.240 ;
        RECT 32.375 33.475 39.775 35.030 ;
        RECT 32.375 35.280 39.775 38.640 ;
        RECT 32.975 5.670 34.535 25.630 ;
        RECT 35.295 5.670 36.855 25.630 ;
        RECT 37.615 5.670 39.175 25.630 ;
        RECT 39.935 5.670 41.900 25.630 ;
        RECT 42.500 5.670 44.465 25.630 ;
        RECT 44.575 30.330 52.075 33.240 ;
        RECT 44.625 33.475 52.025 35.030 ;
        RECT 44.625 35.280 52.025 38.640 ;
        RECT 45.225 5.670 46.785 25.630 ;
        RECT 47.545 5.670 49.105 25.630 ;
        RECT 49.865 5.670 51.425 25.630 ;
        RECT 52.185 5.670 54.150 25.630 ;
        RECT 53.450 2.820 55.450 3.850 ;
        RECT 54.750 5.670 56.715 25.630 ;
        RECT 56.825 30.330 64.325 33.240 ;
        RECT 56.875 33.475 64.275 35.030 ;
        RECT 56.875 35.280 64.275 38.640 ;
        RECT 57.475 5.670 59.035 25.630 ;
        RECT 59.795 5.670 61.355 25.630 ;
        RECT 62.115 5.670 63.675 25.630 ;
        RECT 64.435 5.670 66.400 25.630 ;
        RECT 67.000 5.670 68.965 25.630 ;
        RECT 69.075 30.330 76.575 33.240 ;
        RECT 69.125 33.475 76.525 35.030 ;
        RECT 69.125 35.280 76.525 38.640 ;
        RECT 69.725 5.670 71.285 25.630 ;
        RECT 72.045 5.670 73.605 25.630 ;
        RECT 74.365 5.670 75.925 25.630 ;
        RECT 76.685 5.670 78.650 25.630 ;
        RECT 79.250 5.670 81.215 25.630 ;
        RECT 81.325 30.330 88.825 33.240 ;
        RECT 81.375 33.475 88.775 35.030 ;
        RECT 81.375 35.280 88.775 38.640 ;
        RECT 81.975 5.670 83.535 25.630 ;
        RECT 84.295 5.670 85.855 25.630 ;
        RECT 86.615 5.670 88.175 25.630 ;
        RECT 88.935 5.670 90.900 25.630 ;
        RECT 91.500 5.670 93.465 25.630 ;
        RECT 93.575 30.330 101.075 33.240 ;
        RECT 93.625 33.475 101.025 35.030 ;
        RECT 93.625 35.280 101.025 38.640 ;
        RECT 94.225 5.670 95.785 25.630 ;
        RECT 96.545 5.670 98.105 25.630 ;
        RECT 98.865 5.670 100.425 25.630 ;
        RECT 101.185 5.670 103.150 25.630 ;
        RECT 104.450 4.450 105.050 48.240 ;
        RECT 106.080 2.820 106.680 49.870 ;
        RECT 107.990 0.910 108.590 51.780 ;
      LAYER Metal2 ;
        RECT 5.750 5.670 7.715 25.630 ;
        RECT 7.875 26.230 15.275 35.030 ;
        RECT 8.475 5.670 10.035 26.230 ;
        RECT 10.795 5.670 12.355 25.630 ;
        RECT 13.115 5.670 14.675 26.230 ;
        RECT 15.435 5.670 17.400 25.630 ;
        RECT 18.000 5.670 19.965 25.630 ;
        RECT 20.125 26.230 27.525 35.030 ;
        RECT 20.725 5.670 22.285 26.230 ;
        RECT 23.045 5.670 24.605 25.630 ;
        RECT 25.365 5.670 26.925 26.230 ;
        RECT 27.685 5.670 29.650 25.630 ;
        RECT 30.250 5.670 32.215 25.630 ;
        RECT 32.375 26.230 39.775 35.030 ;
        RECT 32.975 5.670 34.535 26.230 ;
        RECT 35.295 5.670 36.855 25.630 ;
        RECT 37.615 5.670 39.175 26.230 ;
        RECT 39.935 5.670 41.900 25.630 ;
        RECT 42.500 5.670 44.465 25.630 ;
        RECT 44.625 26.230 52.025 35.030 ;
        RECT 45.225 5.670 46.785 26.230 ;
        RECT 47.545 5.670 49.105 25.630 ;
        RECT 49.865 5.670 51.425 26.230 ;
        RECT 52.185 5.670 54.150 25.630 ;
        RECT 54.750 5.670 56.715 25.630 ;
        RECT 56.875 26.230 64.275 35.030 ;
        RECT 57.475 5.670 59.035 26.230 ;
        RECT 59.795 5.670 61.355 25.630 ;
        RECT 62.115 5.670 63.675 26.230 ;
        RECT 64.435 5.670 66.400 25.630 ;
        RECT 67.000 5.670 68.965 25.630 ;
        RECT 69.125 26.230 76.525 35.030 ;
        RECT 69.725 5.670 71.285 26.230 ;
        RECT 72.045 5.670 73.605 25.630 ;
        RECT 74.365 5.670 75.925 26.230 ;
        RECT 76.685 5.670 78.650 25.630 ;
        RECT 79.250 5.670 81.215 25.630 ;
        RECT 81.375 26.230 88.775 35.030 ;
        RECT 81.975 5.670 83.535 26.230 ;
        RECT 84.295 5.670 85.855 25.630 ;
        RECT 86.615 5.670 88.175 26.230 ;
        RECT 88.935 5.670 90.900 25.630 ;
        RECT 91.500 5.670 93.465 25.630 ;
        RECT 93.625 26.230 101.025 35.030 ;
        RECT 94.225 5.670 95.785 26.230 ;
        RECT 96.545 5.670 98.105 25.630 ;
        RECT 98.865 5.670 100.425 26.230 ;
        RECT 101.185 5.670 103.150 25.630 ;
      LAYER Metal3 ;
        RECT 5.750 5.670 7.715 25.630 ;
        RECT 7.875 26.230 15.275 27.730 ;
        RECT 8.475 5.670 10.035 26.230 ;
        RECT 10.795 5.670 12.355 25.630 ;
        RECT 13.115 5.670 14.675 26.230 ;
        RECT 15.435 5.670 17.400 25.630 ;
        RECT 18.000 5.670 19.965 25.630 ;
        RECT 20.125 26.230 27.525 27.730 ;
        RECT 20.725 5.670 22.285 26.230 ;
        RECT 23.045 5.670 24.605 25.630 ;
        RECT 25.365 5.670 26.925 26.230 ;
        RECT 27.685 5.670 29.650 25.630 ;
        RECT 30.250 5.670 32.215 25.630 ;
        RECT 32.375 26.230 39.775 27.730 ;
        RECT 32.975 5.670 34.535 26.230 ;
        RECT 35.295 5.670 36.855 25.630 ;
        RECT 37.615 5.670 39.175 26.230 ;
        RECT 39.935 5.670 41.900 25.630 ;
        RECT 42.500 5.670 44.465 25.630 ;
        RECT 44.625 26.230 52.025 27.730 ;
        RECT 45.225 5.670 46.785 26.230 ;
        RECT 47.545 5.670 49.105 25.630 ;
        RECT 49.865 5.670 51.425 26.230 ;
        RECT 52.185 5.670 54.150 25.630 ;
        RECT 54.750 5.670 56.715 25.630 ;
        RECT 56.875 26.230 64.275 27.730 ;
        RECT 57.475 5.670 59.035 26.230 ;
        RECT 59.795 5.670 61.355 25.630 ;
        RECT 62.115 5.670 63.675 26.230 ;
        RECT 64.435 5.670 66.400 25.630 ;
        RECT 67.000 5.670 68.965 25.630 ;
        RECT 69.125 26.230 76.525 27.730 ;
        RECT 69.725 5.670 71.285 26.230 ;
        RECT 72.045 5.670 73.605 25.630 ;
        RECT 74.365 5.670 75.925 26.230 ;
        RECT 76.685 5.670 78.650 25.630 ;
        RECT 79.250 5.670 81.215 25.630 ;
        RECT 81.375 26.230 88.775 27.730 ;
        RECT 81.975 5.670 83.535 26.230 ;
        RECT 84.295 5.670 85.855 25.630 ;
        RECT 86.615 5.670 88.175 26.230 ;
        RECT 88.935 5.670 90.900 25.630 ;
        RECT 91.500 5.670 93.465 25.630 ;
        RECT 93.625 26.230 101.025 27.730 ;
        RECT 94.225 5.670 95.785 26.230 ;
        RECT 96.545 5.670 98.105 25.630 ;
        RECT 98.865 5.670 100.425 26.230 ;
        RECT 101.185 5.670 103.150 25.630 ;
  END
END guard_ring_driver

END LIBRARY

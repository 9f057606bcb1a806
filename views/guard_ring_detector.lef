# guard_ring_detector
# written by the gavbias generator (python3 -m gavbias build), do not edit
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO guard_ring_detector
  CLASS BLOCK ;
  FOREIGN guard_ring_detector 0 0 ;
  ORIGIN 0 0 ;
  SIZE 64.500 BY 35.290 ;
  PIN C1
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 7.875 27.840 56.625 29.840 ;
    END
  END C1
  PIN B1
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 7.825 12.330 56.675 14.330 ;
    END
  END B1
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
        RECT 2.220 2.220 62.280 2.820 ;
    END
  END VSS
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal1 ;
        RECT 0.310 0.310 64.190 0.910 ;
    END
  END VDD
  PIN C2
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 14.575 25.240 49.925 27.240 ;
    END
  END C2
  PIN B2
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 14.525 14.930 50.815 16.930 ;
    END
  END B2
  PIN E
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 5.750 5.670 55.320 9.630 ;
    END
  END E
  OBS
      LAYER Metal1 ;
        RECT 0.310 0.910 0.910 34.380 ;
        RECT 0.310 34.380 63.590 34.980 ;
        RECT 2.220 2.820 2.820 32.470 ;
        RECT 2.220 32.470 61.680 33.070 ;
        RECT 3.850 3.850 60.650 4.450 ;
        RECT 3.850 4.450 4.450 30.840 ;
        RECT 3.850 30.840 60.050 31.440 ;
        RECT 5.750 5.670 8.420 9.630 ;
        RECT 7.825 14.330 9.775 19.840 ;
        RECT 7.875 20.075 9.725 21.630 ;
        RECT 7.875 21.870 9.725 27.840 ;
        RECT 9.180 5.670 11.850 9.630 ;
        RECT 12.450 5.670 15.120 9.630 ;
        RECT 14.525 14.930 17.315 16.930 ;
        RECT 14.525 16.930 16.475 19.840 ;
        RECT 14.575 20.075 16.425 21.630 ;
        RECT 14.575 21.870 16.425 27.240 ;
        RECT 15.880 5.670 18.550 9.630 ;
        RECT 19.150 5.670 21.820 9.630 ;
        RECT 21.225 14.930 24.015 16.930 ;
        RECT 21.225 16.930 23.175 19.840 ;
        RECT 21.275 20.075 23.125 21.630 ;
        RECT 21.275 21.870 23.125 27.240 ;
        RECT 22.580 5.670 25.250 9.630 ;
        RECT 25.850 5.670 28.520 9.630 ;
        RECT 27.925 14.330 29.875 19.840 ;
        RECT 27.975 20.075 29.825 21.630 ;
        RECT 27.975 21.870 29.825 27.840 ;
        RECT 29.280 5.670 31.950 9.630 ;
        RECT 31.250 2.820 33.250 3.850 ;
        RECT 32.550 5.670 35.220 9.630 ;
        RECT 34.625 14.330 36.575 19.840 ;
        RECT 34.675 20.075 36.525 21.630 ;
        RECT 34.675 21.870 36.525 27.840 ;
        RECT 35.980 5.670 38.650 9.630 ;
        RECT 39.250 5.670 41.920 9.630 ;
        RECT 41.325 14.930 44.115 16.930 ;
        RECT 41.325 16.930 43.275 19.840 ;
        RECT 41.375 20.075 43.225 21.630 ;
        RECT 41.375 21.870 43.225 27.240 ;
        RECT 42.680 5.670 45.350 9.630 ;
        RECT 45.950 5.670 48.620 9.630 ;
        RECT 48.025 14.930 50.815 16.930 ;
        RECT 48.025 16.930 49.975 19.840 ;
        RECT 48.075 20.075 49.925 21.630 ;
        RECT 48.075 21.870 49.925 27.240 ;
        RECT 49.380 5.670 52.050 9.630 ;
        RECT 52.650 5.670 55.320 9.630 ;
        RECT 54.725 14.330 56.675 19.840 ;
        RECT 54.775 20.075 56.625 21.630 ;
        RECT 54.775 21.870 56.625 27.840 ;
        RECT 56.080 5.670 58.750 9.630 ;
        RECT 60.050 4.450 60.650 31.440 ;
        RECT 61.680 2.820 62.280 33.070 ;
        RECT 63.590 0.910 64.190 34.980 ;
      LAYER Metal2 ;
        RECT 5.750 5.670 8.420 9.630 ;
        RECT 7.875 10.230 11.850 11.730 ;
        RECT 7.875 11.730 9.725 21.630 ;
        RECT 9.180 5.670 11.850 10.230 ;
        RECT 12.450 5.670 15.120 9.630 ;
        RECT 14.575 10.230 18.550 11.730 ;
        RECT 14.575 11.730 16.425 21.630 ;
        RECT 15.880 5.670 18.550 10.230 ;
        RECT 17.025 14.930 17.315 16.930 ;
        RECT 19.150 5.670 21.820 9.630 ;
        RECT 21.275 10.230 25.250 11.730 ;
        RECT 21.275 11.730 23.125 21.630 ;
        RECT 22.580 5.670 25.250 10.230 ;
        RECT 23.725 14.930 24.015 16.930 ;
        RECT 25.850 5.670 28.520 9.630 ;
        RECT 27.975 10.230 31.950 11.730 ;
        RECT 27.975 11.730 29.825 21.630 ;
        RECT 29.280 5.670 31.950 10.230 ;
        RECT 32.550 5.670 35.220 9.630 ;
        RECT 34.675 10.230 38.650 11.730 ;
        RECT 34.675 11.730 36.525 21.630 ;
        RECT 35.980 5.670 38.650 10.230 ;
        RECT 39.250 5.670 41.920 9.630 ;
        RECT 41.375 10.230 45.350 11.730 ;
        RECT 41.375 11.730 43.225 21.630 ;
        RECT 42.680 5.670 45.350 10.230 ;
        RECT 43.825 14.930 44.115 16.930 ;
        RECT 45.950 5.670 48.620 9.630 ;
        RECT 48.075 10.230 52.050 11.730 ;
        RECT 48.075 11.730 49.925 21.630 ;
        RECT 49.380 5.670 52.050 10.230 ;
        RECT 50.525 14.930 50.815 16.930 ;
        RECT 52.650 5.670 55.320 9.630 ;
        RECT 54.775 10.230 58.750 11.730 ;
        RECT 54.775 11.730 56.625 21.630 ;
        RECT 56.080 5.670 58.750 10.230 ;
      LAYER Metal3 ;
        RECT 5.750 5.670 8.420 9.630 ;
        RECT 7.875 10.230 11.850 11.730 ;
        RECT 9.180 5.670 11.850 10.230 ;
        RECT 12.450 5.670 15.120 9.630 ;
        RECT 14.575 10.230 18.550 11.730 ;
        RECT 15.880 5.670 18.550 10.230 ;
        RECT 19.150 5.670 21.820 9.630 ;
        RECT 21.275 10.230 25.250 11.730 ;
        RECT 22.580 5.670 25.250 10.230 ;
        RECT 25.850 5.670 28.520 9.630 ;
        RECT 27.975 10.230 31.950 11.730 ;
        RECT 29.280 5.670 31.950 10.230 ;
        RECT 32.550 5.670 35.220 9.630 ;
        RECT 34.675 10.230 38.650 11.730 ;
        RECT 35.980 5.670 38.650 10.230 ;
        RECT 39.250 5.670 41.920 9.630 ;
        RECT 41.375 10.230 45.350 11.730 ;
        RECT 42.680 5.670 45.350 10.230 ;
        RECT 45.950 5.670 48.620 9.630 ;
        RECT 48.075 10.230 52.050 11.730 ;
        RECT 49.380 5.670 52.050 10.230 ;
        RECT 52.650 5.670 55.320 9.630 ;
        RECT 54.775 10.230 58.750 11.730 ;
        RECT 56.080 5.670 58.750 10.230 ;
  END
END guard_ring_detector

END LIBRARY

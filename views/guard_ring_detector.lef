# guard_ring_detector
# written by the gavbias generator (python3 -m gavbias build), do not edit
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO guard_ring_detector
  CLASS BLOCK ;
  FOREIGN guard_ring_detector 0 0 ;
  ORIGIN 0 0 ;
  SIZE 64.500 BY 33.330 ;
  PIN C1
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 7.875 25.880 56.625 27.880 ;
    END
  END C1
  PIN B1
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 7.825 10.370 56.675 12.370 ;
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
        RECT 14.575 23.280 49.925 25.280 ;
    END
  END C2
  PIN E
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 8.050 5.450 56.450 7.450 ;
    END
  END E
  PIN B2
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 14.525 12.970 50.640 14.970 ;
    END
  END B2
  OBS
      LAYER Metal1 ;
        RECT 0.310 0.910 0.910 32.420 ;
        RECT 0.310 32.420 63.590 33.020 ;
        RECT 2.220 2.820 2.820 30.510 ;
        RECT 2.220 30.510 61.680 31.110 ;
        RECT 3.850 3.850 60.650 4.450 ;
        RECT 3.850 4.450 4.450 28.880 ;
        RECT 3.850 28.880 60.050 29.480 ;
        RECT 6.820 8.230 10.780 8.530 ;
        RECT 6.820 9.290 10.780 9.590 ;
        RECT 7.825 12.370 9.775 17.880 ;
        RECT 7.875 19.910 9.725 25.880 ;
        RECT 8.450 18.115 9.150 19.670 ;
        RECT 13.520 8.230 17.480 8.530 ;
        RECT 13.520 9.290 17.480 9.590 ;
        RECT 14.525 12.970 17.140 14.970 ;
        RECT 14.525 14.970 16.475 17.880 ;
        RECT 14.575 19.910 16.425 25.280 ;
        RECT 15.150 18.115 15.850 19.670 ;
        RECT 20.220 8.230 24.180 8.530 ;
        RECT 20.220 9.290 24.180 9.590 ;
        RECT 21.225 12.970 23.840 14.970 ;
        RECT 21.225 14.970 23.175 17.880 ;
        RECT 21.275 19.910 23.125 25.280 ;
        RECT 21.850 18.115 22.550 19.670 ;
        RECT 26.920 8.230 30.880 8.530 ;
        RECT 26.920 9.290 30.880 9.590 ;
        RECT 27.925 12.370 29.875 17.880 ;
        RECT 27.975 19.910 29.825 25.880 ;
        RECT 28.550 18.115 29.250 19.670 ;
        RECT 31.250 2.820 33.250 3.850 ;
        RECT 33.620 8.230 37.580 8.530 ;
        RECT 33.620 9.290 37.580 9.590 ;
        RECT 34.625 12.370 36.575 17.880 ;
        RECT 34.675 19.910 36.525 25.880 ;
        RECT 35.250 18.115 35.950 19.670 ;
        RECT 40.320 8.230 44.280 8.530 ;
        RECT 40.320 9.290 44.280 9.590 ;
        RECT 41.325 12.970 43.940 14.970 ;
        RECT 41.325 14.970 43.275 17.880 ;
        RECT 41.375 19.910 43.225 25.280 ;
        RECT 41.950 18.115 42.650 19.670 ;
        RECT 47.020 8.230 50.980 8.530 ;
        RECT 47.020 9.290 50.980 9.590 ;
        RECT 48.025 12.970 50.640 14.970 ;
        RECT 48.025 14.970 49.975 17.880 ;
        RECT 48.075 19.910 49.925 25.280 ;
        RECT 48.650 18.115 49.350 19.670 ;
        RECT 53.720 8.230 57.680 8.530 ;
        RECT 53.720 9.290 57.680 9.590 ;
        RECT 54.725 12.370 56.675 17.880 ;
        RECT 54.775 19.910 56.625 25.880 ;
        RECT 55.350 18.115 56.050 19.670 ;
        RECT 60.050 4.450 60.650 29.480 ;
        RECT 61.680 2.820 62.280 31.110 ;
        RECT 63.590 0.910 64.190 33.020 ;
      LAYER Metal2 ;
        RECT 7.875 18.115 9.725 19.670 ;
        RECT 8.050 7.450 9.550 8.525 ;
        RECT 8.050 9.295 9.550 18.115 ;
        RECT 14.575 18.115 16.425 19.670 ;
        RECT 14.750 7.450 16.250 8.525 ;
        RECT 14.750 9.295 16.250 18.115 ;
        RECT 16.850 12.970 17.140 14.970 ;
        RECT 21.275 18.115 23.125 19.670 ;
        RECT 21.450 7.450 22.950 8.525 ;
        RECT 21.450 9.295 22.950 18.115 ;
        RECT 23.550 12.970 23.840 14.970 ;
        RECT 27.975 18.115 29.825 19.670 ;
        RECT 28.150 7.450 29.650 8.525 ;
        RECT 28.150 9.295 29.650 18.115 ;
        RECT 34.675 18.115 36.525 19.670 ;
        RECT 34.850 7.450 36.350 8.525 ;
        RECT 34.850 9.295 36.350 18.115 ;
        RECT 41.375 18.115 43.225 19.670 ;
        RECT 41.550 7.450 43.050 8.525 ;
        RECT 41.550 9.295 43.050 18.115 ;
        RECT 43.650 12.970 43.940 14.970 ;
        RECT 48.075 18.115 49.925 19.670 ;
        RECT 48.250 7.450 49.750 8.525 ;
        RECT 48.250 9.295 49.750 18.115 ;
        RECT 50.350 12.970 50.640 14.970 ;
        RECT 54.775 18.115 56.625 19.670 ;
        RECT 54.950 7.450 56.450 8.525 ;
        RECT 54.950 9.295 56.450 18.115 ;
  END
END guard_ring_detector

END LIBRARY

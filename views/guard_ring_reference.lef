# guard_ring_reference
# written by the gavbias generator (python3 -m gavbias build), do not edit
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO guard_ring_reference
  CLASS BLOCK ;
  FOREIGN guard_ring_reference 0 0 ;
  ORIGIN 0 0 ;
  SIZE 34.600 BY 43.030 ;
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
        RECT 2.220 2.220 32.380 2.820 ;
    END
  END VSS
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal1 ;
        RECT 0.310 0.310 34.290 0.910 ;
    END
  END VDD
  PIN C1
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 15.775 26.870 17.625 27.470 ;
    END
  END C1
  PIN B1
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 15.725 15.560 17.675 16.160 ;
    END
  END B1
  PIN C2
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 5.450 14.360 6.050 37.580 ;
    END
  END C2
  PIN B2
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 28.550 5.450 29.150 28.670 ;
    END
  END B2
  PIN E
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 27.350 9.195 27.950 33.370 ;
    END
  END E
  OBS
      LAYER Metal1 ;
        RECT 0.310 0.910 0.910 42.120 ;
        RECT 0.310 42.120 34.290 42.720 ;
        RECT 2.220 2.820 2.820 40.210 ;
        RECT 2.220 40.210 32.380 40.810 ;
        RECT 3.850 3.850 30.750 4.450 ;
        RECT 3.850 4.450 4.450 38.580 ;
        RECT 3.850 38.580 30.750 39.180 ;
        RECT 9.025 5.450 10.975 8.960 ;
        RECT 9.025 16.760 10.975 20.270 ;
        RECT 9.025 28.070 10.975 31.580 ;
        RECT 9.075 10.990 10.925 14.960 ;
        RECT 9.075 22.300 10.925 26.270 ;
        RECT 9.075 33.610 10.925 37.580 ;
        RECT 9.650 9.195 10.350 10.750 ;
        RECT 9.650 20.505 10.350 22.060 ;
        RECT 9.650 31.815 10.350 33.370 ;
        RECT 15.725 5.450 17.675 8.960 ;
        RECT 15.725 15.560 17.675 20.270 ;
        RECT 15.725 28.070 17.675 31.580 ;
        RECT 15.775 10.990 17.625 14.960 ;
        RECT 15.775 22.300 17.625 27.470 ;
        RECT 15.775 33.610 17.625 37.580 ;
        RECT 16.300 2.820 18.300 3.850 ;
        RECT 16.350 9.195 17.050 10.750 ;
        RECT 16.350 20.505 17.050 22.060 ;
        RECT 16.350 31.815 17.050 33.370 ;
        RECT 22.425 5.450 24.375 8.960 ;
        RECT 22.425 16.760 24.375 20.270 ;
        RECT 22.425 28.070 24.375 31.580 ;
        RECT 22.475 10.990 24.325 14.960 ;
        RECT 22.475 22.300 24.325 26.270 ;
        RECT 22.475 33.610 24.325 37.580 ;
        RECT 23.050 9.195 23.750 10.750 ;
        RECT 23.050 20.505 23.750 22.060 ;
        RECT 23.050 31.815 23.750 33.370 ;
        RECT 30.150 4.450 30.750 38.580 ;
        RECT 31.780 2.820 32.380 40.210 ;
        RECT 33.690 0.910 34.290 42.120 ;
      LAYER Metal2 ;
        RECT 6.050 14.360 24.325 14.960 ;
        RECT 6.050 25.670 24.325 26.270 ;
        RECT 6.050 36.980 24.325 37.580 ;
        RECT 9.025 5.450 28.550 6.050 ;
        RECT 9.025 16.760 28.550 17.360 ;
        RECT 9.025 28.070 28.550 28.670 ;
        RECT 9.075 9.195 10.925 10.750 ;
        RECT 9.075 20.505 10.925 22.060 ;
        RECT 9.075 31.815 10.925 33.370 ;
        RECT 15.775 9.195 17.625 10.750 ;
        RECT 15.775 20.505 17.625 22.060 ;
        RECT 15.775 31.815 17.625 33.370 ;
        RECT 22.475 9.195 24.325 10.750 ;
        RECT 22.475 20.505 24.325 22.060 ;
        RECT 22.475 31.815 24.325 33.370 ;
      LAYER Metal3 ;
        RECT 9.075 9.195 27.350 10.750 ;
        RECT 9.075 20.505 27.350 22.060 ;
        RECT 9.075 31.815 27.350 33.370 ;
  END
END guard_ring_reference

END LIBRARY

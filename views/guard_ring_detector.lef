# guard_ring_detector
# written by the gavbias generator (python3 -m gavbias build), do not edit
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO guard_ring_detector
  CLASS BLOCK ;
  FOREIGN guard_ring_detector 0 0 ;
  ORIGIN 0 0 ;
  SIZE 17.600 BY 28.130 ;
  PIN C
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 7.875 20.680 9.725 22.680 ;
    END
  END C
  PIN B
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 7.825 10.370 9.775 12.370 ;
    END
  END B
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
        RECT 2.220 2.220 15.380 2.820 ;
    END
  END VSS
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal1 ;
        RECT 0.310 0.310 17.290 0.910 ;
    END
  END VDD
  PIN E
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 8.050 5.450 9.550 7.450 ;
    END
  END E
  OBS
      LAYER Metal1 ;
        RECT 0.310 0.910 0.910 27.220 ;
        RECT 0.310 27.220 17.290 27.820 ;
        RECT 2.220 2.820 2.820 25.310 ;
        RECT 2.220 25.310 15.380 25.910 ;
        RECT 3.850 3.850 13.750 4.450 ;
        RECT 3.850 4.450 4.450 23.680 ;
        RECT 3.850 23.680 13.750 24.280 ;
        RECT 6.820 8.230 10.780 8.530 ;
        RECT 6.820 9.290 10.780 9.590 ;
        RECT 7.800 2.820 9.800 3.850 ;
        RECT 7.825 12.370 9.775 15.280 ;
        RECT 7.875 17.310 9.725 20.680 ;
        RECT 8.450 15.515 9.150 17.070 ;
        RECT 13.150 4.450 13.750 23.680 ;
        RECT 14.780 2.820 15.380 25.310 ;
        RECT 16.690 0.910 17.290 27.220 ;
      LAYER Metal2 ;
        RECT 7.875 15.515 9.725 17.070 ;
        RECT 8.050 7.450 9.550 8.525 ;
        RECT 8.050 9.295 9.550 15.515 ;
  END
END guard_ring_detector

END LIBRARY

# rppd_array_load
# written by the gavbias generator (python3 -m gavbias build), do not edit
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO rppd_array_load
  CLASS BLOCK ;
  FOREIGN rppd_array_load 0 0 ;
  ORIGIN 0 0 ;
  SIZE 110.660 BY 32.890 ;
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
        RECT 0.030 0.030 110.630 0.630 ;
    END
  END VSS
  PIN RL_A
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 10.850 8.830 99.810 12.830 ;
    END
  END RL_A
  PIN RL_B
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 10.850 20.060 99.810 24.060 ;
    END
  END RL_B
  PIN RREP_A
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 7.850 6.230 9.810 8.230 ;
    END
  END RREP_A
  PIN RREP_B
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 91.850 24.660 102.810 26.660 ;
    END
  END RREP_B
  PIN RS_A
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 4.850 1.630 6.810 5.630 ;
    END
  END RS_A
  PIN RS_B
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 82.850 27.260 105.810 31.260 ;
    END
  END RS_B
  OBS
      LAYER Metal1 ;
        RECT 0.030 0.630 0.630 32.260 ;
        RECT 0.030 32.260 110.030 32.860 ;
        RECT 1.850 0.630 3.810 13.910 ;
        RECT 1.850 18.980 3.810 32.260 ;
        RECT 4.850 1.630 6.810 13.910 ;
        RECT 4.850 18.980 6.810 31.260 ;
        RECT 7.850 6.230 9.810 13.910 ;
        RECT 7.850 18.980 9.810 26.660 ;
        RECT 10.850 8.830 12.810 13.910 ;
        RECT 10.850 18.980 12.810 24.060 ;
        RECT 13.850 1.630 15.810 13.910 ;
        RECT 13.850 18.980 15.810 31.260 ;
        RECT 16.850 6.230 18.810 13.910 ;
        RECT 16.850 18.980 18.810 26.660 ;
        RECT 19.850 1.630 21.810 13.910 ;
        RECT 19.850 18.980 21.810 31.260 ;
        RECT 22.850 6.230 24.810 13.910 ;
        RECT 22.850 18.980 24.810 26.660 ;
        RECT 25.850 1.630 27.810 13.910 ;
        RECT 25.850 18.980 27.810 31.260 ;
        RECT 28.850 6.230 30.810 13.910 ;
        RECT 28.850 18.980 30.810 26.660 ;
        RECT 31.850 1.630 33.810 13.910 ;
        RECT 31.850 18.980 33.810 31.260 ;
        RECT 34.850 6.230 36.810 13.910 ;
        RECT 34.850 18.980 36.810 26.660 ;
        RECT 37.850 1.630 39.810 13.910 ;
        RECT 37.850 18.980 39.810 31.260 ;
        RECT 40.850 8.830 42.810 13.910 ;
        RECT 40.850 18.980 42.810 24.060 ;
        RECT 43.850 6.230 45.810 13.910 ;
        RECT 43.850 18.980 45.810 26.660 ;
        RECT 46.850 1.630 48.810 13.910 ;
        RECT 46.850 18.980 48.810 31.260 ;
        RECT 49.850 6.230 51.810 13.910 ;
        RECT 49.850 18.980 51.810 26.660 ;
        RECT 52.850 1.630 54.810 13.910 ;
        RECT 52.850 18.980 54.810 31.260 ;
        RECT 55.850 1.630 57.810 13.910 ;
        RECT 55.850 18.980 57.810 31.260 ;
        RECT 58.850 6.230 60.810 13.910 ;
        RECT 58.850 18.980 60.810 26.660 ;
        RECT 61.850 1.630 63.810 13.910 ;
        RECT 61.850 18.980 63.810 31.260 ;
        RECT 64.850 6.230 66.810 13.910 ;
        RECT 64.850 18.980 66.810 26.660 ;
        RECT 67.850 8.830 69.810 13.910 ;
        RECT 67.850 18.980 69.810 24.060 ;
        RECT 70.850 1.630 72.810 13.910 ;
        RECT 70.850 18.980 72.810 31.260 ;
        RECT 73.850 6.230 75.810 13.910 ;
        RECT 73.850 18.980 75.810 26.660 ;
        RECT 76.850 1.630 78.810 13.910 ;
        RECT 76.850 18.980 78.810 31.260 ;
        RECT 79.850 6.230 81.810 13.910 ;
        RECT 79.850 18.980 81.810 26.660 ;
        RECT 82.850 1.630 84.810 13.910 ;
        RECT 82.850 18.980 84.810 31.260 ;
        RECT 85.850 6.230 87.810 13.910 ;
        RECT 85.850 18.980 87.810 26.660 ;
        RECT 88.850 1.630 90.810 13.910 ;
        RECT 88.850 18.980 90.810 31.260 ;
        RECT 91.850 6.230 93.810 13.910 ;
        RECT 91.850 18.980 93.810 26.660 ;
        RECT 94.850 1.630 96.810 13.910 ;
        RECT 94.850 18.980 96.810 31.260 ;
        RECT 97.850 8.830 99.810 13.910 ;
        RECT 97.850 18.980 99.810 24.060 ;
        RECT 100.850 6.230 102.810 13.910 ;
        RECT 100.850 18.980 102.810 26.660 ;
        RECT 103.850 1.630 105.810 13.910 ;
        RECT 103.850 18.980 105.810 31.260 ;
        RECT 106.850 0.630 108.810 13.910 ;
        RECT 106.850 18.980 108.810 32.260 ;
        RECT 110.030 0.630 110.630 32.860 ;
      LAYER Metal2 ;
        RECT 4.850 27.260 15.810 31.260 ;
        RECT 7.850 24.660 18.810 26.660 ;
        RECT 13.850 1.630 21.810 5.630 ;
        RECT 16.850 6.230 24.810 8.230 ;
        RECT 19.850 27.260 27.810 31.260 ;
        RECT 22.850 24.660 30.810 26.660 ;
        RECT 25.850 1.630 33.810 5.630 ;
        RECT 28.850 6.230 36.810 8.230 ;
        RECT 31.850 27.260 39.810 31.260 ;
        RECT 34.850 24.660 45.810 26.660 ;
        RECT 37.850 1.630 48.810 5.630 ;
        RECT 43.850 6.230 51.810 8.230 ;
        RECT 46.850 27.260 54.810 31.260 ;
        RECT 49.850 24.660 60.810 26.660 ;
        RECT 52.850 1.630 57.810 5.630 ;
        RECT 55.850 27.260 63.810 31.260 ;
        RECT 58.850 6.230 66.810 8.230 ;
        RECT 61.850 1.630 72.810 5.630 ;
        RECT 64.850 24.660 75.810 26.660 ;
        RECT 70.850 27.260 78.810 31.260 ;
        RECT 73.850 6.230 81.810 8.230 ;
        RECT 76.850 1.630 105.810 5.630 ;
        RECT 79.850 24.660 87.810 26.660 ;
        RECT 85.850 6.230 102.810 8.230 ;
  END
END rppd_array_load

END LIBRARY

# rppd_array_follower_divider
# written by the gavbias generator (python3 -m gavbias build), do not edit
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO rppd_array_follower_divider
  CLASS BLOCK ;
  FOREIGN rppd_array_follower_divider 0 0 ;
  ORIGIN 0 0 ;
  SIZE 35.660 BY 75.010 ;
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
        RECT 0.030 0.030 35.630 0.630 ;
    END
  END VSS
  PIN SETTOP_A
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 3.350 9.430 3.810 11.430 ;
    END
  END SETTOP_A
  PIN SETTOP_B
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 31.850 9.430 32.310 11.430 ;
    END
  END SETTOP_B
  PIN SETBOTTOM_A
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 6.350 6.830 6.810 8.830 ;
    END
  END SETBOTTOM_A
  PIN SETBOTTOM_B
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 28.850 6.830 29.310 8.830 ;
    END
  END SETBOTTOM_B
  PIN SENSETOP_A
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 4.850 4.230 5.310 6.230 ;
    END
  END SENSETOP_A
  PIN SENSETOP_B
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 30.350 4.230 30.810 6.230 ;
    END
  END SENSETOP_B
  PIN SENSEBOTTOM_A
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 7.850 1.630 8.310 3.630 ;
    END
  END SENSEBOTTOM_A
  PIN SENSEBOTTOM_B
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 27.350 1.630 27.810 3.630 ;
    END
  END SENSEBOTTOM_B
  OBS
      LAYER Metal1 ;
        RECT 0.030 0.630 0.630 74.380 ;
        RECT 0.030 74.380 35.630 74.980 ;
        RECT 1.850 0.630 2.310 12.510 ;
        RECT 1.850 62.500 2.310 74.380 ;
        RECT 3.350 9.430 3.810 12.510 ;
        RECT 3.350 62.500 3.810 65.580 ;
        RECT 4.850 4.230 5.310 12.510 ;
        RECT 4.850 62.500 5.310 70.780 ;
        RECT 6.350 6.830 6.810 12.510 ;
        RECT 6.350 62.500 6.810 68.180 ;
        RECT 7.850 1.630 8.310 12.510 ;
        RECT 7.850 62.500 8.310 73.380 ;
        RECT 9.350 9.430 9.810 12.510 ;
        RECT 9.350 62.500 9.810 65.580 ;
        RECT 10.850 4.230 11.310 12.510 ;
        RECT 10.850 62.500 11.310 70.780 ;
        RECT 12.350 6.830 12.810 12.510 ;
        RECT 12.350 62.500 12.810 68.180 ;
        RECT 13.850 1.630 14.310 12.510 ;
        RECT 13.850 62.500 14.310 73.380 ;
        RECT 15.350 9.430 15.810 12.510 ;
        RECT 15.350 62.500 15.810 65.580 ;
        RECT 16.850 4.230 17.310 12.510 ;
        RECT 16.850 62.500 17.310 70.780 ;
        RECT 18.350 4.230 18.810 12.510 ;
        RECT 18.350 62.500 18.810 70.780 ;
        RECT 19.850 9.430 20.310 12.510 ;
        RECT 19.850 62.500 20.310 65.580 ;
        RECT 21.350 1.630 21.810 12.510 ;
        RECT 21.350 62.500 21.810 73.380 ;
        RECT 22.850 6.830 23.310 12.510 ;
        RECT 22.850 62.500 23.310 68.180 ;
        RECT 24.350 4.230 24.810 12.510 ;
        RECT 24.350 62.500 24.810 70.780 ;
        RECT 25.850 9.430 26.310 12.510 ;
        RECT 25.850 62.500 26.310 65.580 ;
        RECT 27.350 1.630 27.810 12.510 ;
        RECT 27.350 62.500 27.810 73.380 ;
        RECT 28.850 6.830 29.310 12.510 ;
        RECT 28.850 62.500 29.310 68.180 ;
        RECT 30.350 4.230 30.810 12.510 ;
        RECT 30.350 62.500 30.810 70.780 ;
        RECT 31.850 9.430 32.310 12.510 ;
        RECT 31.850 62.500 32.310 65.580 ;
        RECT 33.350 0.630 33.810 12.510 ;
        RECT 33.350 62.500 33.810 74.380 ;
        RECT 35.030 0.630 35.630 74.380 ;
      LAYER Metal2 ;
        RECT 3.350 63.580 9.810 65.580 ;
        RECT 4.850 68.780 11.310 70.780 ;
        RECT 6.350 66.180 12.810 68.180 ;
        RECT 7.850 71.380 14.310 73.380 ;
        RECT 9.350 9.430 15.810 11.430 ;
        RECT 10.850 4.230 17.310 6.230 ;
        RECT 12.350 6.830 23.310 8.830 ;
        RECT 13.850 1.630 21.810 3.630 ;
        RECT 15.350 63.580 20.310 65.580 ;
        RECT 16.850 68.780 18.810 70.780 ;
        RECT 18.350 4.230 24.810 6.230 ;
        RECT 19.850 9.430 26.310 11.430 ;
        RECT 21.350 71.380 27.810 73.380 ;
        RECT 22.850 66.180 29.310 68.180 ;
        RECT 24.350 68.780 30.810 70.780 ;
        RECT 25.850 63.580 32.310 65.580 ;
  END
END rppd_array_follower_divider

END LIBRARY

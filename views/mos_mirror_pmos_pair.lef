# mos_mirror_pmos_pair
# written by the gavbias generator (python3 -m gavbias build), do not edit
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO mos_mirror_pmos_pair
  CLASS BLOCK ;
  FOREIGN mos_mirror_pmos_pair 0 0 ;
  ORIGIN 0 0 ;
  SIZE 27.800 BY 12.490 ;
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal1 ;
        RECT 0.310 0.310 27.490 0.910 ;
    END
  END VDD
  PIN IN
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 6.280 6.340 21.520 7.140 ;
    END
  END IN
  PIN OUT
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 6.280 5.140 21.520 5.940 ;
    END
  END OUT
  OBS
      LAYER Metal1 ;
        RECT 0.310 0.910 0.910 4.420 ;
        RECT 0.310 4.420 26.890 4.960 ;
        RECT 0.310 4.960 0.910 10.260 ;
        RECT 0.310 10.260 26.890 10.580 ;
        RECT 0.310 10.580 0.910 11.580 ;
        RECT 0.310 11.580 26.890 12.180 ;
        RECT 2.220 7.340 5.280 7.660 ;
        RECT 2.290 2.220 2.450 4.420 ;
        RECT 2.290 4.960 2.450 7.340 ;
        RECT 2.290 8.060 2.450 10.260 ;
        RECT 3.670 2.220 3.830 4.420 ;
        RECT 3.670 4.960 3.830 7.340 ;
        RECT 3.670 8.060 3.830 10.260 ;
        RECT 5.050 2.220 5.210 4.420 ;
        RECT 5.050 4.960 5.210 7.340 ;
        RECT 5.050 8.060 5.210 10.260 ;
        RECT 6.280 7.340 21.520 7.660 ;
        RECT 6.350 2.220 6.510 4.420 ;
        RECT 6.350 4.960 6.510 7.140 ;
        RECT 6.350 8.060 6.510 10.260 ;
        RECT 7.655 5.140 7.965 7.140 ;
        RECT 7.730 2.220 7.890 4.420 ;
        RECT 7.730 8.060 7.890 10.260 ;
        RECT 9.110 2.220 9.270 4.420 ;
        RECT 9.110 4.960 9.270 7.140 ;
        RECT 9.110 8.060 9.270 10.260 ;
        RECT 9.695 6.340 9.985 7.340 ;
        RECT 10.410 2.220 10.570 4.420 ;
        RECT 10.410 4.960 10.570 7.140 ;
        RECT 10.410 8.060 10.570 10.260 ;
        RECT 11.715 5.140 12.025 7.140 ;
        RECT 11.790 2.220 11.950 4.420 ;
        RECT 11.790 8.060 11.950 10.260 ;
        RECT 13.170 2.220 13.330 4.420 ;
        RECT 13.170 4.960 13.330 7.140 ;
        RECT 13.170 8.060 13.330 10.260 ;
        RECT 13.755 6.340 14.045 7.340 ;
        RECT 14.470 2.220 14.630 4.420 ;
        RECT 14.470 4.960 14.630 7.140 ;
        RECT 14.470 8.060 14.630 10.260 ;
        RECT 15.775 5.140 16.085 7.140 ;
        RECT 15.850 2.220 16.010 4.420 ;
        RECT 15.850 8.060 16.010 10.260 ;
        RECT 17.230 2.220 17.390 4.420 ;
        RECT 17.230 4.960 17.390 7.140 ;
        RECT 17.230 8.060 17.390 10.260 ;
        RECT 17.815 6.340 18.105 7.340 ;
        RECT 18.530 2.220 18.690 4.420 ;
        RECT 18.530 4.960 18.690 7.140 ;
        RECT 18.530 8.060 18.690 10.260 ;
        RECT 19.835 5.140 20.145 7.140 ;
        RECT 19.910 2.220 20.070 4.420 ;
        RECT 19.910 8.060 20.070 10.260 ;
        RECT 21.290 2.220 21.450 4.420 ;
        RECT 21.290 4.960 21.450 7.140 ;
        RECT 21.290 8.060 21.450 10.260 ;
        RECT 22.520 7.340 25.580 7.660 ;
        RECT 22.590 2.220 22.750 4.420 ;
        RECT 22.590 4.960 22.750 7.340 ;
        RECT 22.590 8.060 22.750 10.260 ;
        RECT 23.970 2.220 24.130 4.420 ;
        RECT 23.970 4.960 24.130 7.340 ;
        RECT 23.970 8.060 24.130 10.260 ;
        RECT 25.350 2.220 25.510 4.420 ;
        RECT 25.350 4.960 25.510 7.340 ;
        RECT 25.350 8.060 25.510 10.260 ;
        RECT 26.890 0.910 27.490 12.180 ;
      LAYER Metal2 ;
        RECT 7.665 5.140 7.955 7.140 ;
        RECT 9.695 6.340 9.985 7.140 ;
        RECT 11.725 5.140 12.015 7.140 ;
        RECT 13.755 6.340 14.045 7.140 ;
        RECT 15.785 5.140 16.075 7.140 ;
        RECT 17.815 6.340 18.105 7.140 ;
        RECT 19.845 5.140 20.135 7.140 ;
  END
END mos_mirror_pmos_pair

END LIBRARY

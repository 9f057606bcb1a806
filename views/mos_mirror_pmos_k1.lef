# mos_mirror_pmos_k1
# written by the gavbias generator (python3 -m gavbias build), do not edit
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO mos_mirror_pmos_k1
  CLASS BLOCK ;
  FOREIGN mos_mirror_pmos_k1 0 0 ;
  ORIGIN 0 0 ;
  SIZE 27.800 BY 7.060 ;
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
        RECT 7.665 2.830 20.135 3.430 ;
    END
  END IN
  PIN OUT
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 7.665 3.830 20.135 4.430 ;
    END
  END OUT
  OBS
      LAYER Metal1 ;
        RECT 0.310 0.910 0.910 1.910 ;
        RECT 0.310 1.910 26.890 2.450 ;
        RECT 0.310 2.450 0.910 6.150 ;
        RECT 0.310 6.150 26.890 6.750 ;
        RECT 2.220 4.830 5.280 5.150 ;
        RECT 2.290 2.450 2.450 4.830 ;
        RECT 3.670 2.450 3.830 4.830 ;
        RECT 5.050 2.450 5.210 4.830 ;
        RECT 6.280 4.830 9.985 5.150 ;
        RECT 6.350 2.450 6.510 4.630 ;
        RECT 7.655 2.630 7.965 4.630 ;
        RECT 9.110 2.450 9.270 4.630 ;
        RECT 10.340 4.830 17.460 5.150 ;
        RECT 10.410 2.450 10.570 4.630 ;
        RECT 11.715 2.630 12.025 4.630 ;
        RECT 13.170 2.450 13.330 4.630 ;
        RECT 14.470 2.450 14.630 4.630 ;
        RECT 15.775 2.630 16.085 4.630 ;
        RECT 17.230 2.450 17.390 4.630 ;
        RECT 17.815 4.830 21.520 5.150 ;
        RECT 18.530 2.450 18.690 4.630 ;
        RECT 19.835 2.630 20.145 4.630 ;
        RECT 21.290 2.450 21.450 4.630 ;
        RECT 22.520 4.830 25.580 5.150 ;
        RECT 22.590 2.450 22.750 4.830 ;
        RECT 23.970 2.450 24.130 4.830 ;
        RECT 25.350 2.450 25.510 4.830 ;
        RECT 26.890 0.910 27.490 6.750 ;
      LAYER Metal2 ;
        RECT 7.665 2.630 7.955 4.630 ;
        RECT 9.695 2.830 9.985 5.150 ;
        RECT 11.725 2.630 12.015 4.630 ;
        RECT 13.755 2.830 14.045 5.150 ;
        RECT 15.785 2.630 16.075 4.630 ;
        RECT 17.815 2.830 18.105 5.150 ;
        RECT 19.845 2.630 20.135 4.630 ;
  END
END mos_mirror_pmos_k1

END LIBRARY

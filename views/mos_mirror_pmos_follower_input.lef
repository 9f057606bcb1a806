# mos_mirror_pmos_follower_input
# written by the gavbias generator (python3 -m gavbias build), do not edit
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO mos_mirror_pmos_follower_input
  CLASS BLOCK ;
  FOREIGN mos_mirror_pmos_follower_input 0 0 ;
  ORIGIN 0 0 ;
  SIZE 32.360 BY 8.590 ;
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal1 ;
        RECT 0.310 0.310 32.050 0.910 ;
    END
  END VDD
  PIN D1
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 6.395 2.080 25.965 2.680 ;
    END
  END D1
  PIN G1
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 6.395 3.080 25.965 3.680 ;
    END
  END G1
  PIN S
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 6.395 4.080 25.965 4.680 ;
    END
  END S
  PIN D2
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 6.395 5.080 25.965 5.680 ;
    END
  END D2
  PIN G2
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 6.395 6.080 25.965 6.680 ;
    END
  END G2
  OBS
      LAYER Metal1 ;
        RECT 0.310 0.910 0.910 1.910 ;
        RECT 0.310 1.910 31.450 2.450 ;
        RECT 0.310 2.450 0.910 7.680 ;
        RECT 0.310 7.680 31.450 8.280 ;
        RECT 2.220 6.330 6.040 6.650 ;
        RECT 2.290 2.450 2.450 6.330 ;
        RECT 3.170 2.450 3.330 6.330 ;
        RECT 4.050 2.450 4.210 6.330 ;
        RECT 4.930 2.450 5.090 6.330 ;
        RECT 5.810 2.450 5.970 6.330 ;
        RECT 6.395 6.330 10.860 6.650 ;
        RECT 7.035 2.630 7.345 6.130 ;
        RECT 7.915 2.630 8.225 6.130 ;
        RECT 8.795 2.630 9.105 6.130 ;
        RECT 9.675 2.630 9.985 6.130 ;
        RECT 10.555 2.630 10.865 6.130 ;
        RECT 11.855 2.630 12.165 6.130 ;
        RECT 11.860 6.330 20.500 6.650 ;
        RECT 12.735 2.630 13.045 6.130 ;
        RECT 13.615 2.630 13.925 6.130 ;
        RECT 14.495 2.630 14.805 6.130 ;
        RECT 15.375 2.630 15.685 6.130 ;
        RECT 16.675 2.630 16.985 6.130 ;
        RECT 17.555 2.630 17.865 6.130 ;
        RECT 18.435 2.630 18.745 6.130 ;
        RECT 19.315 2.630 19.625 6.130 ;
        RECT 20.195 2.630 20.505 6.130 ;
        RECT 21.495 2.630 21.805 6.130 ;
        RECT 21.500 6.330 25.965 6.650 ;
        RECT 22.375 2.630 22.685 6.130 ;
        RECT 23.255 2.630 23.565 6.130 ;
        RECT 24.135 2.630 24.445 6.130 ;
        RECT 25.015 2.630 25.325 6.130 ;
        RECT 26.320 6.330 30.140 6.650 ;
        RECT 26.390 2.450 26.550 6.330 ;
        RECT 27.270 2.450 27.430 6.330 ;
        RECT 28.150 2.450 28.310 6.330 ;
        RECT 29.030 2.450 29.190 6.330 ;
        RECT 29.910 2.450 30.070 6.330 ;
        RECT 31.450 0.910 32.050 8.280 ;
      LAYER Metal2 ;
        RECT 6.395 2.080 6.685 6.680 ;
        RECT 7.045 2.080 7.335 6.680 ;
        RECT 7.925 2.080 8.215 6.680 ;
        RECT 8.805 2.080 9.095 6.680 ;
        RECT 9.685 2.080 9.975 6.680 ;
        RECT 10.565 2.080 10.855 6.680 ;
        RECT 11.865 2.080 12.155 6.680 ;
        RECT 12.745 2.080 13.035 6.680 ;
        RECT 13.625 2.080 13.915 6.680 ;
        RECT 14.505 2.080 14.795 6.680 ;
        RECT 15.385 2.080 15.675 6.680 ;
        RECT 16.035 2.080 16.325 6.680 ;
        RECT 16.685 2.080 16.975 6.680 ;
        RECT 17.565 2.080 17.855 6.680 ;
        RECT 18.445 2.080 18.735 6.680 ;
        RECT 19.325 2.080 19.615 6.680 ;
        RECT 20.205 2.080 20.495 6.680 ;
        RECT 21.505 2.080 21.795 6.680 ;
        RECT 22.385 2.080 22.675 6.680 ;
        RECT 23.265 2.080 23.555 6.680 ;
        RECT 24.145 2.080 24.435 6.680 ;
        RECT 25.025 2.080 25.315 6.680 ;
        RECT 25.675 2.080 25.965 6.680 ;
  END
END mos_mirror_pmos_follower_input

END LIBRARY

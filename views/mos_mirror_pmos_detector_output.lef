# mos_mirror_pmos_detector_output
# written by the gavbias generator (python3 -m gavbias build), do not edit
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO mos_mirror_pmos_detector_output
  CLASS BLOCK ;
  FOREIGN mos_mirror_pmos_detector_output 0 0 ;
  ORIGIN 0 0 ;
  SIZE 19.140 BY 6.590 ;
  PIN B
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.310 0.310 18.830 0.910 ;
    END
  END B
  PIN D
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 4.705 2.080 15.085 2.680 ;
    END
  END D
  PIN G
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 4.705 3.080 15.085 3.680 ;
    END
  END G
  PIN S
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 4.705 4.080 15.085 4.680 ;
    END
  END S
  OBS
      LAYER Metal1 ;
        RECT 0.310 0.910 0.910 1.910 ;
        RECT 0.310 1.910 18.230 2.450 ;
        RECT 0.310 2.450 0.910 5.680 ;
        RECT 0.310 5.680 18.230 6.280 ;
        RECT 2.220 4.330 3.700 4.650 ;
        RECT 2.290 2.450 2.450 4.330 ;
        RECT 3.470 2.450 3.630 4.330 ;
        RECT 4.695 2.630 5.005 4.130 ;
        RECT 4.700 4.330 15.085 4.650 ;
        RECT 5.875 2.630 6.185 4.130 ;
        RECT 7.055 2.630 7.365 4.130 ;
        RECT 8.235 2.630 8.545 4.130 ;
        RECT 9.415 2.630 9.725 4.130 ;
        RECT 10.595 2.630 10.905 4.130 ;
        RECT 11.775 2.630 12.085 4.130 ;
        RECT 12.955 2.630 13.265 4.130 ;
        RECT 14.135 2.630 14.445 4.130 ;
        RECT 15.440 4.330 16.920 4.650 ;
        RECT 15.510 2.450 15.670 4.330 ;
        RECT 16.690 2.450 16.850 4.330 ;
        RECT 18.230 0.910 18.830 6.280 ;
      LAYER Metal2 ;
        RECT 4.705 2.080 4.995 4.680 ;
        RECT 5.885 2.080 6.175 4.680 ;
        RECT 7.065 2.080 7.355 4.680 ;
        RECT 8.245 2.080 8.535 4.680 ;
        RECT 9.425 2.080 9.715 4.680 ;
        RECT 10.605 2.080 10.895 4.680 ;
        RECT 11.785 2.080 12.075 4.680 ;
        RECT 12.965 2.080 13.255 4.680 ;
        RECT 14.145 2.080 14.435 4.680 ;
        RECT 14.795 2.080 15.085 4.680 ;
  END
END mos_mirror_pmos_detector_output

END LIBRARY

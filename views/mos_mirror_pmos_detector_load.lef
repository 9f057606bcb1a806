# mos_mirror_pmos_detector_load
# written by the gavbias generator (python3 -m gavbias build), do not edit
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO mos_mirror_pmos_detector_load
  CLASS BLOCK ;
  FOREIGN mos_mirror_pmos_detector_load 0 0 ;
  ORIGIN 0 0 ;
  SIZE 12.060 BY 6.590 ;
  PIN B
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.310 0.310 11.750 0.910 ;
    END
  END B
  PIN D
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 4.705 2.080 8.005 2.680 ;
    END
  END D
  PIN G
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 4.705 3.080 8.005 3.680 ;
    END
  END G
  PIN S
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 4.705 4.080 8.005 4.680 ;
    END
  END S
  OBS
      LAYER Metal1 ;
        RECT 0.310 0.910 0.910 1.910 ;
        RECT 0.310 1.910 11.150 2.450 ;
        RECT 0.310 2.450 0.910 5.680 ;
        RECT 0.310 5.680 11.150 6.280 ;
        RECT 2.220 4.330 3.700 4.650 ;
        RECT 2.290 2.450 2.450 4.330 ;
        RECT 3.470 2.450 3.630 4.330 ;
        RECT 4.695 2.630 5.005 4.130 ;
        RECT 4.700 4.330 8.005 4.650 ;
        RECT 5.875 2.630 6.185 4.130 ;
        RECT 7.055 2.630 7.365 4.130 ;
        RECT 8.360 4.330 9.840 4.650 ;
        RECT 8.430 2.450 8.590 4.330 ;
        RECT 9.610 2.450 9.770 4.330 ;
        RECT 11.150 0.910 11.750 6.280 ;
      LAYER Metal2 ;
        RECT 4.705 2.080 4.995 4.680 ;
        RECT 5.885 2.080 6.175 4.680 ;
        RECT 7.065 2.080 7.355 4.680 ;
        RECT 7.715 2.080 8.005 4.680 ;
  END
END mos_mirror_pmos_detector_load

END LIBRARY

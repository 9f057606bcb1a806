# mos_mirror_pmos_detector_cascode_output
# written by the gavbias generator (python3 -m gavbias build), do not edit
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO mos_mirror_pmos_detector_cascode_output
  CLASS BLOCK ;
  FOREIGN mos_mirror_pmos_detector_cascode_output 0 0 ;
  ORIGIN 0 0 ;
  SIZE 16.140 BY 7.060 ;
  PIN B
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.310 0.310 15.830 0.910 ;
    END
  END B
  PIN D
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 4.405 2.330 12.385 2.930 ;
    END
  END D
  PIN G
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 4.405 3.330 12.385 3.930 ;
    END
  END G
  PIN S
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 4.405 4.330 12.385 4.930 ;
    END
  END S
  OBS
      LAYER Metal1 ;
        RECT 0.310 0.910 0.910 1.910 ;
        RECT 0.310 1.910 15.230 2.450 ;
        RECT 0.310 2.450 0.910 6.150 ;
        RECT 0.310 6.150 15.230 6.750 ;
        RECT 2.220 4.830 3.400 5.150 ;
        RECT 2.290 2.450 2.450 4.830 ;
        RECT 3.170 2.450 3.330 4.830 ;
        RECT 4.395 2.630 4.705 4.630 ;
        RECT 4.400 4.830 12.385 5.150 ;
        RECT 5.275 2.630 5.585 4.630 ;
        RECT 6.155 2.630 6.465 4.630 ;
        RECT 7.035 2.630 7.345 4.630 ;
        RECT 7.915 2.630 8.225 4.630 ;
        RECT 8.795 2.630 9.105 4.630 ;
        RECT 9.675 2.630 9.985 4.630 ;
        RECT 10.555 2.630 10.865 4.630 ;
        RECT 11.435 2.630 11.745 4.630 ;
        RECT 12.740 4.830 13.920 5.150 ;
        RECT 12.810 2.450 12.970 4.830 ;
        RECT 13.690 2.450 13.850 4.830 ;
        RECT 15.230 0.910 15.830 6.750 ;
      LAYER Metal2 ;
        RECT 4.405 2.330 4.695 4.930 ;
        RECT 5.285 2.330 5.575 4.930 ;
        RECT 6.165 2.330 6.455 4.930 ;
        RECT 7.045 2.330 7.335 4.930 ;
        RECT 7.925 2.330 8.215 4.930 ;
        RECT 8.805 2.330 9.095 4.930 ;
        RECT 9.685 2.330 9.975 4.930 ;
        RECT 10.565 2.330 10.855 4.930 ;
        RECT 11.445 2.330 11.735 4.930 ;
        RECT 12.095 2.330 12.385 5.150 ;
  END
END mos_mirror_pmos_detector_cascode_output

END LIBRARY

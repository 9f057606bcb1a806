# mos_mirror_pmos_reference_shield
# written by the gavbias generator (python3 -m gavbias build), do not edit
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO mos_mirror_pmos_reference_shield
  CLASS BLOCK ;
  FOREIGN mos_mirror_pmos_reference_shield 0 0 ;
  ORIGIN 0 0 ;
  SIZE 16.140 BY 15.060 ;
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
        RECT 4.405 6.330 12.385 6.930 ;
    END
  END D
  PIN G
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 4.405 7.330 12.385 7.930 ;
    END
  END G
  PIN S
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 4.405 8.330 12.385 8.930 ;
    END
  END S
  OBS
      LAYER Metal1 ;
        RECT 0.310 0.910 0.910 1.910 ;
        RECT 0.310 1.910 15.230 2.450 ;
        RECT 0.310 2.450 0.910 14.150 ;
        RECT 0.310 14.150 15.230 14.750 ;
        RECT 2.220 12.830 3.400 13.150 ;
        RECT 2.290 2.450 2.450 12.830 ;
        RECT 3.170 2.450 3.330 12.830 ;
        RECT 4.395 2.630 4.705 12.630 ;
        RECT 4.400 12.830 12.385 13.150 ;
        RECT 5.275 2.630 5.585 12.630 ;
        RECT 6.155 2.630 6.465 12.630 ;
        RECT 7.035 2.630 7.345 12.630 ;
        RECT 7.915 2.630 8.225 12.630 ;
        RECT 8.795 2.630 9.105 12.630 ;
        RECT 9.675 2.630 9.985 12.630 ;
        RECT 10.555 2.630 10.865 12.630 ;
        RECT 11.435 2.630 11.745 12.630 ;
        RECT 12.740 12.830 13.920 13.150 ;
        RECT 12.810 2.450 12.970 12.830 ;
        RECT 13.690 2.450 13.850 12.830 ;
        RECT 15.230 0.910 15.830 14.750 ;
      LAYER Metal2 ;
        RECT 4.405 2.630 4.695 12.630 ;
        RECT 5.285 2.630 5.575 12.630 ;
        RECT 6.165 2.630 6.455 12.630 ;
        RECT 7.045 2.630 7.335 12.630 ;
        RECT 7.925 2.630 8.215 12.630 ;
        RECT 8.805 2.630 9.095 12.630 ;
        RECT 9.685 2.630 9.975 12.630 ;
        RECT 10.565 2.630 10.855 12.630 ;
        RECT 11.445 2.630 11.735 12.630 ;
        RECT 12.095 6.330 12.385 13.150 ;
  END
END mos_mirror_pmos_reference_shield

END LIBRARY

# mos_mirror_nmos_reference_weak
# written by the gavbias generator (python3 -m gavbias build), do not edit
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO mos_mirror_nmos_reference_weak
  CLASS BLOCK ;
  FOREIGN mos_mirror_nmos_reference_weak 0 0 ;
  ORIGIN 0 0 ;
  SIZE 37.300 BY 5.860 ;
  PIN B
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.030 0.030 37.270 0.630 ;
    END
  END B
  PIN D
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 13.315 1.630 24.635 2.230 ;
    END
  END D
  PIN G
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 13.315 2.630 24.635 3.230 ;
    END
  END G
  PIN S
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 13.315 3.630 24.635 4.230 ;
    END
  END S
  OBS
      LAYER Metal1 ;
        RECT 0.030 0.630 0.630 2.060 ;
        RECT 0.030 2.060 36.670 2.600 ;
        RECT 0.030 2.600 0.630 5.230 ;
        RECT 0.030 5.230 36.670 5.830 ;
        RECT 1.630 3.280 12.310 3.600 ;
        RECT 1.700 2.600 1.860 3.280 ;
        RECT 12.080 2.600 12.240 3.280 ;
        RECT 13.305 2.780 13.615 3.080 ;
        RECT 13.310 3.280 24.635 3.600 ;
        RECT 23.685 2.780 23.995 3.080 ;
        RECT 24.990 3.280 35.670 3.600 ;
        RECT 25.060 2.600 25.220 3.280 ;
        RECT 35.440 2.600 35.600 3.280 ;
        RECT 36.670 0.630 37.270 5.830 ;
      LAYER Metal2 ;
        RECT 13.315 1.630 13.605 4.230 ;
        RECT 23.695 1.630 23.985 4.230 ;
        RECT 24.345 1.630 24.635 4.230 ;
  END
END mos_mirror_nmos_reference_weak

END LIBRARY

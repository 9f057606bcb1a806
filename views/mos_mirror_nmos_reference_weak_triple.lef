# mos_mirror_nmos_reference_weak_triple
# written by the gavbias generator (python3 -m gavbias build), do not edit
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO mos_mirror_nmos_reference_weak_triple
  CLASS BLOCK ;
  FOREIGN mos_mirror_nmos_reference_weak_triple 0 0 ;
  ORIGIN 0 0 ;
  SIZE 58.060 BY 5.860 ;
  PIN B
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.030 0.030 58.030 0.630 ;
    END
  END B
  PIN D
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 13.315 1.630 45.395 2.230 ;
    END
  END D
  PIN G
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 13.315 2.630 45.395 3.230 ;
    END
  END G
  PIN S
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 13.315 3.630 45.395 4.230 ;
    END
  END S
  OBS
      LAYER Metal1 ;
        RECT 0.030 0.630 0.630 2.060 ;
        RECT 0.030 2.060 57.430 2.600 ;
        RECT 0.030 2.600 0.630 5.230 ;
        RECT 0.030 5.230 57.430 5.830 ;
        RECT 1.630 3.280 12.310 3.600 ;
        RECT 1.700 2.600 1.860 3.280 ;
        RECT 12.080 2.600 12.240 3.280 ;
        RECT 13.305 2.780 13.615 3.080 ;
        RECT 13.310 3.280 45.395 3.600 ;
        RECT 23.685 2.780 23.995 3.080 ;
        RECT 34.065 2.780 34.375 3.080 ;
        RECT 44.445 2.780 44.755 3.080 ;
        RECT 45.750 3.280 56.430 3.600 ;
        RECT 45.820 2.600 45.980 3.280 ;
        RECT 56.200 2.600 56.360 3.280 ;
        RECT 57.430 0.630 58.030 5.830 ;
      LAYER Metal2 ;
        RECT 13.315 1.630 13.605 4.230 ;
        RECT 23.695 1.630 23.985 4.230 ;
        RECT 34.075 1.630 34.365 4.230 ;
        RECT 44.455 1.630 44.745 4.230 ;
        RECT 45.105 1.630 45.395 4.230 ;
  END
END mos_mirror_nmos_reference_weak_triple

END LIBRARY

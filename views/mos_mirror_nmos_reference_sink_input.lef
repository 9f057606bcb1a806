# mos_mirror_nmos_reference_sink_input
# written by the gavbias generator (python3 -m gavbias build), do not edit
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO mos_mirror_nmos_reference_sink_input
  CLASS BLOCK ;
  FOREIGN mos_mirror_nmos_reference_sink_input 0 0 ;
  ORIGIN 0 0 ;
  SIZE 10.300 BY 6.500 ;
  PIN B
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.030 0.030 10.270 0.630 ;
    END
  END B
  PIN D
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 4.315 2.050 6.635 2.650 ;
    END
  END D
  PIN G
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 4.315 3.050 6.635 3.650 ;
    END
  END G
  PIN S
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 4.315 4.050 6.635 4.650 ;
    END
  END S
  OBS
      LAYER Metal1 ;
        RECT 0.030 0.630 0.630 1.630 ;
        RECT 0.030 1.630 9.670 2.170 ;
        RECT 0.030 2.170 0.630 5.870 ;
        RECT 0.030 5.870 9.670 6.470 ;
        RECT 1.630 4.550 3.310 4.870 ;
        RECT 1.700 2.170 1.860 4.550 ;
        RECT 3.080 2.170 3.240 4.550 ;
        RECT 4.305 2.350 4.615 4.350 ;
        RECT 4.310 4.550 6.635 4.870 ;
        RECT 5.685 2.350 5.995 4.350 ;
        RECT 6.990 4.550 8.670 4.870 ;
        RECT 7.060 2.170 7.220 4.550 ;
        RECT 8.440 2.170 8.600 4.550 ;
        RECT 9.670 0.630 10.270 6.470 ;
      LAYER Metal2 ;
        RECT 4.315 2.050 4.605 4.650 ;
        RECT 5.695 2.050 5.985 4.650 ;
        RECT 6.345 2.050 6.635 4.870 ;
  END
END mos_mirror_nmos_reference_sink_input

END LIBRARY

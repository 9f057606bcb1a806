# rppd_array_reference_core
# written by the gavbias generator (python3 -m gavbias build), do not edit
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO rppd_array_reference_core
  CLASS BLOCK ;
  FOREIGN rppd_array_reference_core 0 0 ;
  ORIGIN 0 0 ;
  SIZE 10.160 BY 50.575 ;
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
        RECT 0.030 0.030 10.130 0.630 ;
    END
  END VSS
  PIN RC_A
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 4.350 1.630 5.810 3.630 ;
    END
  END RC_A
  PIN RC_B
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 4.350 46.945 5.810 48.945 ;
    END
  END RC_B
  OBS
      LAYER Metal1 ;
        RECT 0.030 0.630 0.630 49.945 ;
        RECT 0.030 49.945 10.130 50.545 ;
        RECT 1.850 0.630 3.310 4.710 ;
        RECT 1.850 45.865 3.310 49.945 ;
        RECT 4.350 1.630 5.810 4.710 ;
        RECT 4.350 45.865 5.810 48.945 ;
        RECT 6.850 0.630 8.310 4.710 ;
        RECT 6.850 45.865 8.310 49.945 ;
        RECT 9.530 0.630 10.130 49.945 ;
  END
END rppd_array_reference_core

END LIBRARY

# rppd_array_reference_flat
# written by the gavbias generator (python3 -m gavbias build), do not edit
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO rppd_array_reference_flat
  CLASS BLOCK ;
  FOREIGN rppd_array_reference_flat 0 0 ;
  ORIGIN 0 0 ;
  SIZE 16.160 BY 59.410 ;
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
        RECT 0.030 0.030 16.130 0.630 ;
    END
  END VSS
  PIN RF_A
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 3.350 1.630 3.810 3.630 ;
    END
  END RF_A
  PIN RF_B
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 12.350 55.780 12.810 57.780 ;
    END
  END RF_B
  OBS
      LAYER Metal1 ;
        RECT 0.030 0.630 0.630 58.780 ;
        RECT 0.030 58.780 16.130 59.380 ;
        RECT 1.850 0.630 2.310 4.710 ;
        RECT 1.850 54.700 2.310 58.780 ;
        RECT 3.350 1.630 3.810 4.710 ;
        RECT 3.350 54.700 3.810 57.780 ;
        RECT 4.850 1.630 5.310 4.710 ;
        RECT 4.850 54.700 5.310 57.780 ;
        RECT 6.350 1.630 6.810 4.710 ;
        RECT 6.350 54.700 6.810 57.780 ;
        RECT 7.850 1.630 8.310 4.710 ;
        RECT 7.850 54.700 8.310 57.780 ;
        RECT 9.350 1.630 9.810 4.710 ;
        RECT 9.350 54.700 9.810 57.780 ;
        RECT 10.850 1.630 11.310 4.710 ;
        RECT 10.850 54.700 11.310 57.780 ;
        RECT 12.350 1.630 12.810 4.710 ;
        RECT 12.350 54.700 12.810 57.780 ;
        RECT 13.850 0.630 14.310 4.710 ;
        RECT 13.850 54.700 14.310 58.780 ;
        RECT 15.530 0.630 16.130 58.780 ;
      LAYER Metal2 ;
        RECT 3.350 55.780 5.310 57.780 ;
        RECT 4.850 1.630 6.810 3.630 ;
        RECT 6.350 55.780 8.310 57.780 ;
        RECT 7.850 1.630 9.810 3.630 ;
        RECT 9.350 55.780 11.310 57.780 ;
        RECT 10.850 1.630 12.810 3.630 ;
  END
END rppd_array_reference_flat

END LIBRARY

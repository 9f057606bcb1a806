# rppd_array_detector
# written by the gavbias generator (python3 -m gavbias build), do not edit
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO rppd_array_detector
  CLASS BLOCK ;
  FOREIGN rppd_array_detector 0 0 ;
  ORIGIN 0 0 ;
  SIZE 23.660 BY 17.175 ;
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
        RECT 0.030 0.030 23.630 0.630 ;
    END
  END VSS
  PIN RB_A
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 4.850 4.230 6.810 6.230 ;
    END
  END RB_A
  PIN RB_B
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 16.850 4.230 18.810 6.230 ;
    END
  END RB_B
  PIN RSH_A
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 7.850 1.630 9.810 3.630 ;
    END
  END RSH_A
  PIN RSH_B
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 13.850 13.545 15.810 15.545 ;
    END
  END RSH_B
  OBS
      LAYER Metal1 ;
        RECT 0.030 0.630 0.630 16.545 ;
        RECT 0.030 16.545 23.030 17.145 ;
        RECT 1.850 0.630 3.810 7.310 ;
        RECT 1.850 9.865 3.810 16.545 ;
        RECT 4.850 4.230 6.810 7.310 ;
        RECT 4.850 9.865 6.810 12.945 ;
        RECT 7.850 1.630 9.810 7.310 ;
        RECT 7.850 9.865 9.810 15.545 ;
        RECT 10.850 1.630 12.810 7.310 ;
        RECT 10.850 9.865 12.810 15.545 ;
        RECT 13.850 1.630 15.810 7.310 ;
        RECT 13.850 9.865 15.810 15.545 ;
        RECT 16.850 4.230 18.810 7.310 ;
        RECT 16.850 9.865 18.810 12.945 ;
        RECT 19.850 0.630 21.810 7.310 ;
        RECT 19.850 9.865 21.810 16.545 ;
        RECT 23.030 0.630 23.630 17.145 ;
      LAYER Metal2 ;
        RECT 4.850 10.945 18.810 12.945 ;
        RECT 7.850 13.545 12.810 15.545 ;
        RECT 10.850 1.630 15.810 3.630 ;
  END
END rppd_array_detector

END LIBRARY

# cmim_array_cs
# written by the gavbias generator (python3 -m gavbias build), do not edit
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO cmim_array_cs
  CLASS BLOCK ;
  FOREIGN cmim_array_cs 0 0 ;
  ORIGIN 0 0 ;
  SIZE 39.040 BY 29.130 ;
  PIN MINUS
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal5 ;
        RECT 9.910 9.910 29.130 19.220 ;
    END
  END MINUS
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal5 ;
        RECT 0.000 0.000 39.040 9.310 ;
    END
  END VSS
  PIN PLUS
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER TopMetal1 ;
        RECT 10.785 10.785 28.255 18.345 ;
    END
  END PLUS
  OBS
      LAYER Metal5 ;
        RECT 0.000 9.310 9.310 19.820 ;
        RECT 0.000 19.820 29.730 29.130 ;
        RECT 29.730 9.310 39.040 29.130 ;
      LAYER TopMetal1 ;
        RECT 0.875 0.875 38.165 8.435 ;
        RECT 0.875 8.435 8.435 20.695 ;
        RECT 0.875 20.695 30.605 28.255 ;
        RECT 30.605 8.435 38.165 28.255 ;
  END
END cmim_array_cs

END LIBRARY

# cmim_array_cb
# written by the gavbias generator (python3 -m gavbias build), do not edit
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO cmim_array_cb
  CLASS BLOCK ;
  FOREIGN cmim_array_cb 0 0 ;
  ORIGIN 0 0 ;
  SIZE 38.200 BY 38.200 ;
  PIN MINUS
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal5 ;
        RECT 0.000 0.000 38.200 38.200 ;
    END
  END MINUS
  PIN PLUS
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER TopMetal1 ;
        RECT 0.880 0.880 37.320 37.320 ;
    END
  END PLUS
  OBS
  END
END cmim_array_cb

END LIBRARY

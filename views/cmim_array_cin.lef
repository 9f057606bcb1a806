# cmim_array_cin
# written by the gavbias generator (python3 -m gavbias build), do not edit
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO cmim_array_cin
  CLASS BLOCK ;
  FOREIGN cmim_array_cin 0 0 ;
  ORIGIN 0 0 ;
  SIZE 64.940 BY 64.940 ;
  PIN MINUS
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal5 ;
        RECT 0.000 0.000 64.940 64.940 ;
    END
  END MINUS
  PIN PLUS
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER TopMetal1 ;
        RECT 0.635 0.635 64.305 64.305 ;
    END
  END PLUS
  OBS
  END
END cmim_array_cin

END LIBRARY

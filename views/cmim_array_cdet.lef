# cmim_array_cdet
# written by the gavbias generator (python3 -m gavbias build), do not edit
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO cmim_array_cdet
  CLASS BLOCK ;
  FOREIGN cmim_array_cdet 0 0 ;
  ORIGIN 0 0 ;
  SIZE 19.960 BY 19.960 ;
  PIN MINUS
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal5 ;
        RECT 0.000 0.000 19.960 19.960 ;
    END
  END MINUS
  PIN PLUS
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER TopMetal1 ;
        RECT 0.730 0.730 19.230 19.230 ;
    END
  END PLUS
  OBS
  END
END cmim_array_cdet

END LIBRARY

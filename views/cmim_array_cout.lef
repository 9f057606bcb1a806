# cmim_array_cout
# written by the gavbias generator (python3 -m gavbias build), do not edit
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO cmim_array_cout
  CLASS BLOCK ;
  FOREIGN cmim_array_cout 0 0 ;
  ORIGIN 0 0 ;
  SIZE 102.240 BY 68.360 ;
  PIN MINUS
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal5 ;
        RECT 0.000 0.000 102.240 68.360 ;
    END
  END MINUS
  PIN PLUS
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER TopMetal1 ;
        RECT 0.860 0.860 101.380 67.500 ;
    END
  END PLUS
  OBS
  END
END cmim_array_cout

END LIBRARY

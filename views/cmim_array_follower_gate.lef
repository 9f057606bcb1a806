# cmim_array_follower_gate
# written by the gavbias generator (python3 -m gavbias build), do not edit
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO cmim_array_follower_gate
  CLASS BLOCK ;
  FOREIGN cmim_array_follower_gate 0 0 ;
  ORIGIN 0 0 ;
  SIZE 23.720 BY 12.160 ;
  PIN MINUS
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal5 ;
        RECT 0.000 0.000 23.720 12.160 ;
    END
  END MINUS
  PIN PLUS
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER TopMetal1 ;
        RECT 1.040 1.040 22.680 11.120 ;
    END
  END PLUS
  OBS
  END
END cmim_array_follower_gate

END LIBRARY

# cmim_array_follower_miller
# written by the gavbias generator (python3 -m gavbias build), do not edit
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO cmim_array_follower_miller
  CLASS BLOCK ;
  FOREIGN cmim_array_follower_miller 0 0 ;
  ORIGIN 0 0 ;
  SIZE 59.140 BY 59.140 ;
  PIN MINUS
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal5 ;
        RECT 0.000 0.000 59.140 59.140 ;
    END
  END MINUS
  PIN PLUS
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER TopMetal1 ;
        RECT 1.075 1.075 58.065 58.065 ;
    END
  END PLUS
  OBS
  END
END cmim_array_follower_miller

END LIBRARY

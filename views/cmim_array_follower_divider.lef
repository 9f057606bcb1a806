# cmim_array_follower_divider
# written by the gavbias generator (python3 -m gavbias build), do not edit
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO cmim_array_follower_divider
  CLASS BLOCK ;
  FOREIGN cmim_array_follower_divider 0 0 ;
  ORIGIN 0 0 ;
  SIZE 21.700 BY 11.150 ;
  PIN MINUS
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal5 ;
        RECT 0.000 0.000 21.700 11.150 ;
    END
  END MINUS
  PIN PLUS
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER TopMetal1 ;
        RECT 1.165 1.165 20.535 9.985 ;
    END
  END PLUS
  OBS
  END
END cmim_array_follower_divider

END LIBRARY

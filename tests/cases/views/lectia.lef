VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO lectia
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  SIZE 120.5 BY 80 ;
  PIN clk
    DIRECTION INPUT ;
    USE SIGNAL ;
  END clk
END lectia

END LIBRARY

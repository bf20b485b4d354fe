# Test input: LAYER met1 holds a keyword that no LEF release has (line 10).
VERSION 5.7 ;
MANUFACTURINGGRID 0.005 ;

LAYER met1
  TYPE ROUTING ;
  DIRECTION HORIZONTAL ;
  PITCH 0.34 ;
  WIDTH 0.14 ;
  FROBNICATE 3 ;
END met1

END LIBRARY

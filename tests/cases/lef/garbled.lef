VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO bovra_garbled
    CLASS PAD ;
    ORIGIN 0.000 0.000 ;
    SIZE 10.000 BY
  PIN vdd
    DIRECTION INOUT ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 10.000 10.000 ;

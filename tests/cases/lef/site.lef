VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO bovra_site
    CLASS PAD ;
    ORIGIN 0.000 0.000 ;
    FOREIGN bovra_site 0.000 0.000 ;
    SIZE 10.000 BY 180.000 ;
    SYMMETRY X Y R90 ;
    SITE nosite ;
  OBS
    LAYER Metal1 ;
      RECT 1.000 1.000 9.000 9.000 ;
  END
END bovra_site

END LIBRARY

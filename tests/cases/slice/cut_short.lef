# cut_short.lef   probe cell cut off before END LIBRARY
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO probe
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN probe 0 0 ;
  SIZE 0.96 BY 5.04 ;
  SYMMETRY X Y ;
  SITE udtally_site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.2 1 0.4 2 ;
    END
  END A
END probe

# garbled_rect.lef   probe cell with three numbers in a RECT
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
        RECT 0.2 1 0.4 ;
    END
  END A
END probe

END LIBRARY

# cut_short.lef   cut_short.lef cut off inside pin A
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO cut_short
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN cut_short 0 0 ;
  SIZE 1.44 BY 5.04 ;
  SYMMETRY X Y ;
  SITE udtally_site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.31 0.71 1.13 0.97 ;

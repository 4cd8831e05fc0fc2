# between.lef   row cell whose pin lies between two Metal1 tracks
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO between
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN between 0 0 ;
  SIZE 1.44 BY 5.04 ;
  SYMMETRY X Y ;
  SITE udtally_site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.31 0.46 1.13 0.72 ;
    END
  END A
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 4.8 1.44 5.28 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.24 1.44 0.24 ;
    END
  END VSS
  OBS
    LAYER Metal2 ;
      RECT 0 0 1.44 0.45 ;
  END
END between

END LIBRARY

# two_fillers.def   a two-site and a one-site filler on one row
VERSION 5.8 ;
DIVIDERCHAR "/" ;
BUSBITCHARS "[]" ;
DESIGN two_fillers ;
UNITS DISTANCE MICRONS 1000 ;
DIEAREA ( 0 0 ) ( 1440 5040 ) ;
ROW row0 udtally_site 0 0 N DO 3 BY 1 STEP 480 0 ;
COMPONENTS 2 ;
- fill_a fill_bias_2 + FIXED ( 0 0 ) N ;
- fill_b fill_bias_1 + FIXED ( 960 0 ) N ;
END COMPONENTS
END DESIGN

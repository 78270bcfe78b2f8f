# newswing tech LEF: the double-height site (generated from tech/template.tcl)
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

SITE nw_dbl
  CLASS CORE ;
  SYMMETRY X Y ;
  SIZE 0.460 BY 5.440 ;
END nw_dbl

END LIBRARY

VERSION 5.7 ;
MACRO axt_short
  CLASS CORE ;
  FOREIGN axt_short ;
  ORIGIN 0.000 0.000 ;
  SIZE 0.460 BY 2.719998 ;
  SYMMETRY X Y ;
  SITE unithd ;
END axt_short
END LIBRARY

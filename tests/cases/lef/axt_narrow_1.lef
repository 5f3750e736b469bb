VERSION 5.7 ;
MACRO axt_narrow_1
  CLASS CORE ;
  FOREIGN axt_narrow_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 0.459998 BY 2.720 ;
  SYMMETRY X Y ;
  SITE unithd ;
END axt_narrow_1
END LIBRARY

VERSION 5.7 ;
MACRO axt_wide_1
  CLASS CORE ;
  FOREIGN axt_wide_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 0.460002 BY 2.720 ;
  SYMMETRY X Y ;
  SITE unithd ;
END axt_wide_1
END LIBRARY

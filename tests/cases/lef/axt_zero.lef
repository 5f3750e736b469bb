VERSION 5.7 ;
MACRO axt_zero
  CLASS CORE ;
  FOREIGN axt_zero ;
  ORIGIN 0.000 0.000 ;
  SIZE 0.000 BY 2.720 ;
  SYMMETRY X Y ;
  SITE unithd ;
END axt_zero
END LIBRARY

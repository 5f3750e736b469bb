VERSION 5.7 ;
MACRO axt_odd
  CLASS CORE ;
  FOREIGN axt_odd ;
  ORIGIN 0.000 0.000 ;
  SIZE 1.000 BY 2.720 ;
  SYMMETRY X Y ;
  SITE unithd ;
END axt_odd
END LIBRARY

VERSION 5.7 ;
MACRO axt_tall
  CLASS CORE ;
  FOREIGN axt_tall ;
  ORIGIN 0.000 0.000 ;
  SIZE 0.460 BY 2.720002 ;
  SYMMETRY X Y ;
  SITE unithd ;
END axt_tall
END LIBRARY

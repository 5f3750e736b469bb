VERSION 5.7 ;
MACRO axt_wide_30
  CLASS CORE ;
  FOREIGN axt_wide_30 ;
  ORIGIN 0.000 0.000 ;
  SIZE 13.800 BY 2.720 ;
  SYMMETRY X Y ;
  SITE unithd ;
END axt_wide_30
END LIBRARY

VERSION 5.7 ;
MACRO axt_welltap
  CLASS CORE WELLTAP ;
  FOREIGN axt_welltap ;
  ORIGIN 0.000 0.000 ;
  SIZE 0.460 BY 2.720 ;
  SYMMETRY X Y ;
  SITE unithd ;
END axt_welltap
END LIBRARY

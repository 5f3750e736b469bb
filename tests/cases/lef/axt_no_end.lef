VERSION 5.7 ;
MACRO axt_no_end
  CLASS CORE ;
  FOREIGN axt_no_end ;
  ORIGIN 0.000 0.000 ;
  SIZE 13.340 BY 2.720 ;
  SYMMETRY X Y ;
  SITE unithd ;
END axt_no_end

VERSION 5.7 ;
MACRO axt_foreign
  CLASS CORE ;
  FOREIGN axt_tap_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 13.340 BY 2.720 ;
  SYMMETRY X Y ;
  SITE unithd ;
END axt_foreign
END LIBRARY

VERSION 5.7 ;
MACRO axt_endcap
  CLASS ENDCAP PRE ;
  FOREIGN axt_endcap ;
  ORIGIN 0.000 0.000 ;
  SIZE 0.460 BY 2.720 ;
  SYMMETRY X Y ;
  SITE unithd ;
END axt_endcap
END LIBRARY

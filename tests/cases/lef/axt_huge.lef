VERSION 5.7 ;
MACRO axt_huge
  CLASS CORE ;
  FOREIGN axt_huge ;
  ORIGIN 0.000 0.000 ;
  SIZE 1111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111.000 BY 2.720 ;
  SYMMETRY X Y ;
  SITE unithd ;
END axt_huge
END LIBRARY

VERSION 5.7 ;
MACRO axt_garbled
  CLASS CORE ;
  FOREIGN axt_garbled ;
  ORIGIN 0.000 0.000 ;
  SIZE 13.340 BY ;
  SYMMETRY X Y ;
  SITE unithd ;
END axt_garbled
END LIBRARY

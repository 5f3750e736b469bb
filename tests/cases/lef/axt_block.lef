VERSION 5.7 ;
MACRO axt_block
  CLASS BLOCK ;
  FOREIGN axt_block ;
  ORIGIN 0.000 0.000 ;
  SIZE 0.460 BY 2.720 ;
  SYMMETRY X Y ;
  SITE unithd ;
END axt_block
END LIBRARY

VERSION 5.7 ;
MACRO axt_dbl_site
  CLASS CORE ;
  FOREIGN axt_dbl_site ;
  ORIGIN 0.000 0.000 ;
  SIZE 0.460 BY 2.720 ;
  SYMMETRY X Y ;
  SITE unithddbl ;
END axt_dbl_site
END LIBRARY

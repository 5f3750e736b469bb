VERSION 5.7 ;
MACRO axt_cuts_1
  CLASS CORE ;
  FOREIGN axt_cuts_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 1.380 BY 2.720 ;
  SYMMETRY X Y ;
  SITE unithd ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 0.150 0.420 0.470 0.680 ;
      LAYER met2 ;
        RECT 0.150 0.420 1.230 0.680 ;
    END
  END A
  OBS
      LAYER met1 ;
        RECT 0.910 0.420 1.230 0.680 ;
  END
END axt_cuts_1
END LIBRARY

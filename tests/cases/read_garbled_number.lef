# Test input: the RECT on line 13 carries a garbled coordinate.
VERSION 5.7 ;
MACRO read_garbled
  CLASS CORE ;
  SIZE 0.460 BY 2.720 ;
  SITE unithd ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.085 0.765 0.375 1.275 ;
        RECT 0.085 0.7x5 0.375 1.275 ;
    END
  END A
END read_garbled
END LIBRARY

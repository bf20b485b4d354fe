# Test input: on a 0.5 nm database unit, the SITE SIZE on line 10 and the RECT on line 24 hold values that are
# not whole numbers of nanometres (0.4605 and 0.6055 um), and the RECT on line 25 stops at 0.6050 um, which is.
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
UNITS
  DATABASE MICRONS 2000 ;
END UNITS
SITE half_site
  SIZE 0.4605 BY 2.720 ;
  CLASS CORE ;
END half_site
MACRO read_half
  CLASS CORE ;
  ORIGIN 0.000 0.000 ;
  SIZE 1.380 BY 2.720 ;
  SITE half_site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.145 0.765 0.325 1.275 ;
        RECT 0.145 1.300 0.6055 1.800 ;
        RECT 0.145 1.900 0.6050 2.200 ;
    END
  END A
END read_half
END LIBRARY

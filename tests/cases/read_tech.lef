# Test input: a small technology LEF that lef21 refuses, with the blocks our reader passes over.
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

UNITS
  TIME NANOSECONDS 1 ;
  DATABASE MICRONS 2000 ;
END UNITS

MANUFACTURINGGRID 0.005 ;

PROPERTYDEFINITIONS
  LAYER LEF58_TYPE STRING ;
  MACRO note STRING "END PROPERTYDEFINITIONS ;" ;
END PROPERTYDEFINITIONS

site core_small
  CLASS core ;
  SYMMETRY X Y ;
  SIZE 0.2 BY 1.6 ;
END core_small

LAYER poly
  TYPE MASTERSLICE ;
  PROPERTY LEF58_TYPE "TYPE POLYROUTING ;" ;
END poly

LAYER m1
  TYPE ROUTING ;
  DIRECTION HORIZONTAL ;
  PITCH 0.2 0.4 ;
  OFFSET 0.1 ;
  WIDTH 0.0905 ;
  SPACING 0.1 ;
  SPACING 0.3 RANGE 3.0 100 ;
  SPACINGTABLE
    PARALLELRUNLENGTH 0 0.5
    WIDTH 0 0.11 0.12
    WIDTH 3 0.3 0.3 ;
  ANTENNADIFFSIDEAREARATIO PWL ( ( 0 400 ) ( 0.0125 400 ) ) ;
  ACCURRENTDENSITY RMS
    FREQUENCY 1 100 ;
    WIDTH 0.1 1 ;
    TABLEENTRIES 1.0 2.0 3.0 4.0 ;
  DCCURRENTDENSITY AVERAGE 2.8 ;
  EDGECAPACITANCE 40.5E-6 ;
END m1

LAYER v1
  type cut ;
  SPACING 0.12 ;
  WIDTH 0.1 ;
  ENCLOSURE 0.02 0.02 ;
  ENCLOSURE BELOW 0 0 ;
  ENCLOSURE ABOVE 0.01 0.02 WIDTH 0.5 ;
  ENCLOSURE ABOVE 0.03 0.06 ;
END v1

VIA v1_default DEFAULT
  LAYER m1 ;
  RECT -0.05 -0.05 0.05 0.05 ;
END v1_default

VIARULE v1_rule GENERATE
  LAYER m1 ;
  ENCLOSURE 0 0 ;
END v1_rule

NONDEFAULTRULE wide
  LAYER m1
    WIDTH 0.2 ;
  END m1
END wide

END LIBRARY

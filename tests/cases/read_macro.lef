# Test input: a cell LEF that lef21 reads, with every shape our model keeps.
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
UNITS
  DATABASE MICRONS 1000 ;
END UNITS
SITE core_small
  SYMMETRY Y ;
  CLASS CORE ;
  SIZE 0.460 BY 2.720 ;
END core_small
MACRO read_buffer
  CLASS CORE WELLTAP ;
  FOREIGN read_buffer 0.000 0.000 ;
  ORIGIN 0.000 0.000 ;
  SIZE 1.380 BY 2.720 ;
  SYMMETRY X Y R90 ;
  SITE core_small ;
  PIN A
    DIRECTION INPUT ;
    USE CLOCK ;
    ANTENNAGATEAREA 0.126000 ;
    PORT
      LAYER li1 ;
        RECT 0.085 0.765 0.375 1.275 ;
        POLYGON 0.5 0.5 0.9 0.5 0.9 0.8 0.7 0.8 0.7 1.2 0.5 1.2 ;
      LAYER met1 ;
        WIDTH 0.14 ;
        PATH 0.1 0.1 0.1 0.9 0.6 0.9 ;
        VIA 0.2 0.3 L1M1_PR ;
    END
    PORT
      LAYER met2 ;
        RECT 0.0005 0.0 0.2 0.2 ;
    END
  END A
  PIN Z
    DIRECTION OUTPUT TRISTATE ;
    USE SIGNAL ;
    SHAPE ABUTMENT ;
    ANTENNADIFFAREA 0.445500 ;
    PORT
      LAYER li1 ;
        RECT 1.235 0.255 1.295 2.465 ;
    END
  END Z
  OBS
    LAYER li1 ;
      RECT 1.000 0.000 0.400 0.170 ;
    LAYER met1 ;
      RECT -0.240 0.000 1.380 0.240 ;
  END
END read_buffer
END LIBRARY

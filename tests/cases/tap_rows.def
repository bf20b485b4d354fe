VERSION 5.8 ;
DIVIDERCHAR "/" ;
BUSBITCHARS "[]" ;
DESIGN tap_rows ;
UNITS DISTANCE MICRONS 1000 ;
DIEAREA ( 0 0 ) ( 20240 14280 ) ;
ROW ROW_0 lr_site 4600 4760 N DO 24 BY 1 STEP 460 0 ;
ROW ROW_1 lr_site 4600 7140 FS DO 24 BY 1 STEP 460 0 ;
TRACKS X 230 DO 44 STEP 460 LAYER li1 ;
VIAS 1 ;
    - via2_3_1600_480_1_5_320_320 + VIARULE M1M2_PR + CUTSIZE 150 150  + LAYERS met1 via met2  + CUTSPACING 170 170  + ENCLOSURE 85 165 55 85  + ROWCOL 1 5  ;
END VIAS
COMPONENTS 6 ;
    - TAP_1 lr_sc__tap_1 + FIXED ( 4600 4760 ) N ;
    - TAP_2 lr_sc__tap_1 + FIXED ( 4600 7140 ) FS ;
    - FILLER_0_1 lr_sc__fill_2 + SOURCE DIST + PLACED ( 5060 4760 ) N ;
    - u_a lr_sc__inv_1 + PLACED ( 5980 4760 ) N ;
    - u_b lr_sc__stinv_1
      + SOURCE NETLIST
      + PLACED ( 5060 7140 ) FS ;
    - u_c lr_sc__staoi21_1 + PLACED ( 8280 7140 ) FS ;
END COMPONENTS
PINS 1 ;
    - A + NET A + DIRECTION INPUT + USE SIGNAL
      + PORT
        + LAYER met2 ( -70 -500 ) ( 70 500 )
        + PLACED ( 6210 13780 ) N ;
END PINS
END DESIGN

VERSION 5.8 ;
DIVIDERCHAR "/" ;
BUSBITCHARS "[]" ;
DESIGN end_gap ;
UNITS DISTANCE MICRONS 1000 ;
DIEAREA ( 0 0 ) ( 60000 6660 ) ;

# 60 um rows, one ccs_4 in ROW_0 and none in ROW_1
ROW ROW_0 ignis_unit 0 0 N DO 125 BY 1 STEP 480 0 ;
ROW ROW_1 ignis_unit 0 3330 FS DO 125 BY 1 STEP 480 0 ;

COMPONENTS 9 ;
- t0 tap_1 + PLACED ( 0 0 ) N ;
- u0 bufv_2 + PLACED ( 480 0 ) N ;
- c0 ccs_4 + PLACED ( 24000 0 ) N ;
- t1 tap_1 + PLACED ( 28320 0 ) N ;
- t2 tap_1 + PLACED ( 56640 0 ) N ;
- t3 tap_1 + PLACED ( 0 3330 ) FS ;
- u1 bufv_2 + PLACED ( 9600 3330 ) FS ;
- t4 tap_1 + PLACED ( 24000 3330 ) FS ;
- t5 tap_1 + PLACED ( 48000 3330 ) FS ;
END COMPONENTS

END DESIGN

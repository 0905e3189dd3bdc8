VERSION 5.8 ;
DIVIDERCHAR "/" ;
BUSBITCHARS "[]" ;
DESIGN row_without_ccs ;
UNITS DISTANCE MICRONS 1000 ;
DIEAREA ( 0 0 ) ( 65760 6660 ) ;

ROW ROW_0 ignis_unit 0 0 N DO 137 BY 1 STEP 480 0 ;
ROW ROW_1 ignis_unit 0 3330 FS DO 137 BY 1 STEP 480 0 ;

COMPONENTS 10 ;
- c0 ccs_4 + PLACED ( 0 0 ) N ;
- t0 tap_1 + PLACED ( 2880 0 ) N ;
- u0 bufv_2 + PLACED ( 4800 0 ) N ;
- t1 tap_1 + PLACED ( 31200 0 ) N ;
- t2 tap_1 + PLACED ( 59520 0 ) N ;
- c1 ccs_4 + PLACED ( 62880 0 ) N ;
- t3 tap_1 + PLACED ( 0 3330 ) FS ;
- u1 bufv_2 + PLACED ( 3360 3330 ) FS ;
- t4 tap_1 + PLACED ( 28320 3330 ) FS ;
- t5 tap_1 + PLACED ( 56640 3330 ) FS ;
END COMPONENTS

END DESIGN

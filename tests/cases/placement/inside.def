VERSION 5.8 ;
DIVIDERCHAR "/" ;
BUSBITCHARS "[]" ;
DESIGN inside ;
UNITS DISTANCE MICRONS 1000 ;
DIEAREA ( 0 0 ) ( 65760 13320 ) ;

# every figure at or just inside its limit
ROW ROW_0 ignis_unit 0 0 N DO 137 BY 1 STEP 480 0 ;
ROW ROW_1 ignis_unit 0 3330 FS DO 137 BY 1 STEP 480 0 ;
ROW ROW_2 ignis_unit 0 6660 N DO 137 BY 1 STEP 480 0 ;
ROW ROW_3 ignis_unit 0 9990 FS DO 137 BY 1 STEP 480 0 ;

COMPONENTS 16 ;
- c0 ccs_4 + PLACED ( 0 0 ) N ;
- t0 tap_1 + PLACED ( 2880 0 ) N ;
- u0 bufv_2
  + SOURCE DIST
  + PLACED ( 4800 0 ) N ;
- t1 tap_1 + PLACED ( 31200 0 ) N ;
- t2 tap_1 + PLACED ( 59520 0 ) N ;
- c1 ccs_4 + FIXED ( 62880 0 ) FN ;
- t3 tap_1 + PLACED ( 0 3330 ) FS ;
- c2 ccs_4 + PLACED ( 480 3330 ) FS ;
- u1 bufv_2 + PLACED ( 3360 3330 ) S ;
- t4 tap_1 + PLACED ( 28320 3330 ) FS ;
- c3 ccs_4 + PLACED ( 33120 3330 ) FS ;
- t5 tap_1 + PLACED ( 56640 3330 ) FS ;
- t6 tap_1 + PLACED ( 0 9990 ) FS ;
- f0 fill_1 + PLACED ( 480 9990 ) FS ;
- t7 tap_1 + PLACED ( 28320 9990 ) FS ;
- t8 tap_1 + PLACED ( 56640 9990 ) FS ;
END COMPONENTS

END DESIGN

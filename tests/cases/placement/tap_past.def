VERSION 5.8 ;
DIVIDERCHAR "/" ;
BUSBITCHARS "[]" ;
DESIGN tap_past ;
UNITS DISTANCE MICRONS 1000 ;
DIEAREA ( 0 0 ) ( 65760 3330 ) ;

# t1 one site right of its place in inside.def
ROW ROW_0 ignis_unit 0 0 N DO 137 BY 1 STEP 480 0 ;

COMPONENTS 6 ;
- c0 ccs_4 + PLACED ( 0 0 ) N ;
- t0 tap_1 + PLACED ( 2880 0 ) N ;
- u0 bufv_2 + PLACED ( 4800 0 ) N ;
- t1 tap_1 + PLACED ( 31680 0 ) N ;
- t2 tap_1 + PLACED ( 59520 0 ) N ;
- c1 ccs_4 + PLACED ( 62880 0 ) N ;
END COMPONENTS

END DESIGN

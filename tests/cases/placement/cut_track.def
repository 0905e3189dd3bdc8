VERSION 5.8 ;
DIVIDERCHAR "/" ;
BUSBITCHARS "[]" ;
DESIGN cut_track ;
UNITS DISTANCE MICRONS 1000 ;
DIEAREA ( 0 0 ) ( 30720 3330 ) ;

# 23 empty sites cut the VGND track between t0 and u0, so the run of u0 reaches no ccs_4
ROW ROW_0 ignis_unit 0 0 N DO 64 BY 1 STEP 480 0 ;

COMPONENTS 32 ;
- c0 ccs_4 + PLACED ( 0 0 ) N ;
- t0 tap_1 + PLACED ( 2880 0 ) N ;
- u0 bufv_2 + PLACED ( 14400 0 ) N ;
- t1 tap_1 + PLACED ( 16800 0 ) N ;
- f0 fill_1 + PLACED ( 17280 0 ) N ;
- f1 fill_1 + PLACED ( 17760 0 ) N ;
- f2 fill_1 + PLACED ( 18240 0 ) N ;
- f3 fill_1 + PLACED ( 18720 0 ) N ;
- f4 fill_1 + PLACED ( 19200 0 ) N ;
- f5 fill_1 + PLACED ( 19680 0 ) N ;
- f6 fill_1 + PLACED ( 20160 0 ) N ;
- f7 fill_1 + PLACED ( 20640 0 ) N ;
- f8 fill_1 + PLACED ( 21120 0 ) N ;
- f9 fill_1 + PLACED ( 21600 0 ) N ;
- f10 fill_1 + PLACED ( 22080 0 ) N ;
- f11 fill_1 + PLACED ( 22560 0 ) N ;
- f12 fill_1 + PLACED ( 23040 0 ) N ;
- f13 fill_1 + PLACED ( 23520 0 ) N ;
- f14 fill_1 + PLACED ( 24000 0 ) N ;
- f15 fill_1 + PLACED ( 24480 0 ) N ;
- f16 fill_1 + PLACED ( 24960 0 ) N ;
- f17 fill_1 + PLACED ( 25440 0 ) N ;
- f18 fill_1 + PLACED ( 25920 0 ) N ;
- f19 fill_1 + PLACED ( 26400 0 ) N ;
- f20 fill_1 + PLACED ( 26880 0 ) N ;
- f21 fill_1 + PLACED ( 27360 0 ) N ;
- f22 fill_1 + PLACED ( 27840 0 ) N ;
- f23 fill_1 + PLACED ( 28320 0 ) N ;
- f24 fill_1 + PLACED ( 28800 0 ) N ;
- f25 fill_1 + PLACED ( 29280 0 ) N ;
- f26 fill_1 + PLACED ( 29760 0 ) N ;
- f27 fill_1 + PLACED ( 30240 0 ) N ;
END COMPONENTS

END DESIGN

# ROW_9 of build/block/6_final.def as make block placed it; the other rows, pins and nets are left out
# components: sed -n '/^COMPONENTS/,/^END COMPONENTS/p' build/block/6_final.def | grep -E '^ *- .* \( [0-9]+ 33300 \) '
VERSION 5.8 ;
DIVIDERCHAR "/" ;
BUSBITCHARS "[]" ;
DESIGN ignis_block ;
UNITS DISTANCE MICRONS 1000 ;
ROW ROW_9 ignis_unit 4800 33300 FS DO 147 BY 1 STEP 480 0 ;
COMPONENTS 121 ;
    - FILLER_9_0 fill_1 + SOURCE DIST + PLACED ( 4800 33300 ) FS ;
    - FILLER_9_1 fill_1 + SOURCE DIST + PLACED ( 5280 33300 ) FS ;
    - FILLER_9_10 fill_1 + SOURCE DIST + PLACED ( 9600 33300 ) FS ;
    - FILLER_9_100 fill_1 + SOURCE DIST + PLACED ( 52800 33300 ) FS ;
    - FILLER_9_101 fill_1 + SOURCE DIST + PLACED ( 53280 33300 ) FS ;
    - FILLER_9_102 fill_1 + SOURCE DIST + PLACED ( 53760 33300 ) FS ;
    - FILLER_9_103 fill_1 + SOURCE DIST + PLACED ( 54240 33300 ) FS ;
    - FILLER_9_105 fill_1 + SOURCE DIST + PLACED ( 55200 33300 ) FS ;
    - FILLER_9_106 fill_1 + SOURCE DIST + PLACED ( 55680 33300 ) FS ;
    - FILLER_9_11 fill_1 + SOURCE DIST + PLACED ( 10080 33300 ) FS ;
    - FILLER_9_113 fill_1 + SOURCE DIST + PLACED ( 59040 33300 ) FS ;
    - FILLER_9_114 fill_1 + SOURCE DIST + PLACED ( 59520 33300 ) FS ;
    - FILLER_9_115 fill_1 + SOURCE DIST + PLACED ( 60000 33300 ) FS ;
    - FILLER_9_116 fill_1 + SOURCE DIST + PLACED ( 60480 33300 ) FS ;
    - FILLER_9_118 fill_1 + SOURCE DIST + PLACED ( 61440 33300 ) FS ;
    - FILLER_9_119 fill_1 + SOURCE DIST + PLACED ( 61920 33300 ) FS ;
    - FILLER_9_12 fill_1 + SOURCE DIST + PLACED ( 10560 33300 ) FS ;
    - FILLER_9_120 fill_1 + SOURCE DIST + PLACED ( 62400 33300 ) FS ;
    - FILLER_9_121 fill_1 + SOURCE DIST + PLACED ( 62880 33300 ) FS ;
    - FILLER_9_122 fill_1 + SOURCE DIST + PLACED ( 63360 33300 ) FS ;
    - FILLER_9_123 fill_1 + SOURCE DIST + PLACED ( 63840 33300 ) FS ;
    - FILLER_9_124 fill_1 + SOURCE DIST + PLACED ( 64320 33300 ) FS ;
    - FILLER_9_125 fill_1 + SOURCE DIST + PLACED ( 64800 33300 ) FS ;
    - FILLER_9_126 fill_1 + SOURCE DIST + PLACED ( 65280 33300 ) FS ;
    - FILLER_9_127 fill_1 + SOURCE DIST + PLACED ( 65760 33300 ) FS ;
    - FILLER_9_128 fill_1 + SOURCE DIST + PLACED ( 66240 33300 ) FS ;
    - FILLER_9_129 fill_1 + SOURCE DIST + PLACED ( 66720 33300 ) FS ;
    - FILLER_9_131 fill_1 + SOURCE DIST + PLACED ( 67680 33300 ) FS ;
    - FILLER_9_132 fill_1 + SOURCE DIST + PLACED ( 68160 33300 ) FS ;
    - FILLER_9_133 fill_1 + SOURCE DIST + PLACED ( 68640 33300 ) FS ;
    - FILLER_9_134 fill_1 + SOURCE DIST + PLACED ( 69120 33300 ) FS ;
    - FILLER_9_135 fill_1 + SOURCE DIST + PLACED ( 69600 33300 ) FS ;
    - FILLER_9_136 fill_1 + SOURCE DIST + PLACED ( 70080 33300 ) FS ;
    - FILLER_9_137 fill_1 + SOURCE DIST + PLACED ( 70560 33300 ) FS ;
    - FILLER_9_138 fill_1 + SOURCE DIST + PLACED ( 71040 33300 ) FS ;
    - FILLER_9_139 fill_1 + SOURCE DIST + PLACED ( 71520 33300 ) FS ;
    - FILLER_9_14 fill_1 + SOURCE DIST + PLACED ( 11520 33300 ) FS ;
    - FILLER_9_140 fill_1 + SOURCE DIST + PLACED ( 72000 33300 ) FS ;
    - FILLER_9_141 fill_1 + SOURCE DIST + PLACED ( 72480 33300 ) FS ;
    - FILLER_9_142 fill_1 + SOURCE DIST + PLACED ( 72960 33300 ) FS ;
    - FILLER_9_144 fill_1 + SOURCE DIST + PLACED ( 73920 33300 ) FS ;
    - FILLER_9_145 fill_1 + SOURCE DIST + PLACED ( 74400 33300 ) FS ;
    - FILLER_9_146 fill_1 + SOURCE DIST + PLACED ( 74880 33300 ) FS ;
    - FILLER_9_15 fill_1 + SOURCE DIST + PLACED ( 12000 33300 ) FS ;
    - FILLER_9_16 fill_1 + SOURCE DIST + PLACED ( 12480 33300 ) FS ;
    - FILLER_9_17 fill_1 + SOURCE DIST + PLACED ( 12960 33300 ) FS ;
    - FILLER_9_18 fill_1 + SOURCE DIST + PLACED ( 13440 33300 ) FS ;
    - FILLER_9_19 fill_1 + SOURCE DIST + PLACED ( 13920 33300 ) FS ;
    - FILLER_9_2 fill_1 + SOURCE DIST + PLACED ( 5760 33300 ) FS ;
    - FILLER_9_20 fill_1 + SOURCE DIST + PLACED ( 14400 33300 ) FS ;
    - FILLER_9_21 fill_1 + SOURCE DIST + PLACED ( 14880 33300 ) FS ;
    - FILLER_9_22 fill_1 + SOURCE DIST + PLACED ( 15360 33300 ) FS ;
    - FILLER_9_23 fill_1 + SOURCE DIST + PLACED ( 15840 33300 ) FS ;
    - FILLER_9_24 fill_1 + SOURCE DIST + PLACED ( 16320 33300 ) FS ;
    - FILLER_9_25 fill_1 + SOURCE DIST + PLACED ( 16800 33300 ) FS ;
    - FILLER_9_27 fill_1 + SOURCE DIST + PLACED ( 17760 33300 ) FS ;
    - FILLER_9_28 fill_1 + SOURCE DIST + PLACED ( 18240 33300 ) FS ;
    - FILLER_9_29 fill_1 + SOURCE DIST + PLACED ( 18720 33300 ) FS ;
    - FILLER_9_3 fill_1 + SOURCE DIST + PLACED ( 6240 33300 ) FS ;
    - FILLER_9_30 fill_1 + SOURCE DIST + PLACED ( 19200 33300 ) FS ;
    - FILLER_9_31 fill_1 + SOURCE DIST + PLACED ( 19680 33300 ) FS ;
    - FILLER_9_32 fill_1 + SOURCE DIST + PLACED ( 20160 33300 ) FS ;
    - FILLER_9_33 fill_1 + SOURCE DIST + PLACED ( 20640 33300 ) FS ;
    - FILLER_9_34 fill_1 + SOURCE DIST + PLACED ( 21120 33300 ) FS ;
    - FILLER_9_35 fill_1 + SOURCE DIST + PLACED ( 21600 33300 ) FS ;
    - FILLER_9_36 fill_1 + SOURCE DIST + PLACED ( 22080 33300 ) FS ;
    - FILLER_9_37 fill_1 + SOURCE DIST + PLACED ( 22560 33300 ) FS ;
    - FILLER_9_38 fill_1 + SOURCE DIST + PLACED ( 23040 33300 ) FS ;
    - FILLER_9_4 fill_1 + SOURCE DIST + PLACED ( 6720 33300 ) FS ;
    - FILLER_9_46 fill_1 + SOURCE DIST + PLACED ( 26880 33300 ) FS ;
    - FILLER_9_47 fill_1 + SOURCE DIST + PLACED ( 27360 33300 ) FS ;
    - FILLER_9_48 fill_1 + SOURCE DIST + PLACED ( 27840 33300 ) FS ;
    - FILLER_9_49 fill_1 + SOURCE DIST + PLACED ( 28320 33300 ) FS ;
    - FILLER_9_5 fill_1 + SOURCE DIST + PLACED ( 7200 33300 ) FS ;
    - FILLER_9_50 fill_1 + SOURCE DIST + PLACED ( 28800 33300 ) FS ;
    - FILLER_9_51 fill_1 + SOURCE DIST + PLACED ( 29280 33300 ) FS ;
    - FILLER_9_53 fill_1 + SOURCE DIST + PLACED ( 30240 33300 ) FS ;
    - FILLER_9_54 fill_1 + SOURCE DIST + PLACED ( 30720 33300 ) FS ;
    - FILLER_9_55 fill_1 + SOURCE DIST + PLACED ( 31200 33300 ) FS ;
    - FILLER_9_56 fill_1 + SOURCE DIST + PLACED ( 31680 33300 ) FS ;
    - FILLER_9_57 fill_1 + SOURCE DIST + PLACED ( 32160 33300 ) FS ;
    - FILLER_9_58 fill_1 + SOURCE DIST + PLACED ( 32640 33300 ) FS ;
    - FILLER_9_59 fill_1 + SOURCE DIST + PLACED ( 33120 33300 ) FS ;
    - FILLER_9_6 fill_1 + SOURCE DIST + PLACED ( 7680 33300 ) FS ;
    - FILLER_9_66 fill_1 + SOURCE DIST + PLACED ( 36480 33300 ) FS ;
    - FILLER_9_67 fill_1 + SOURCE DIST + PLACED ( 36960 33300 ) FS ;
    - FILLER_9_7 fill_1 + SOURCE DIST + PLACED ( 8160 33300 ) FS ;
    - FILLER_9_79 fill_1 + SOURCE DIST + PLACED ( 42720 33300 ) FS ;
    - FILLER_9_8 fill_1 + SOURCE DIST + PLACED ( 8640 33300 ) FS ;
    - FILLER_9_80 fill_1 + SOURCE DIST + PLACED ( 43200 33300 ) FS ;
    - FILLER_9_86 fill_1 + SOURCE DIST + PLACED ( 46080 33300 ) FS ;
    - FILLER_9_87 fill_1 + SOURCE DIST + PLACED ( 46560 33300 ) FS ;
    - FILLER_9_88 fill_1 + SOURCE DIST + PLACED ( 47040 33300 ) FS ;
    - FILLER_9_89 fill_1 + SOURCE DIST + PLACED ( 47520 33300 ) FS ;
    - FILLER_9_9 fill_1 + SOURCE DIST + PLACED ( 9120 33300 ) FS ;
    - FILLER_9_90 fill_1 + SOURCE DIST + PLACED ( 48000 33300 ) FS ;
    - FILLER_9_92 fill_1 + SOURCE DIST + PLACED ( 48960 33300 ) FS ;
    - FILLER_9_93 fill_1 + SOURCE DIST + PLACED ( 49440 33300 ) FS ;
    - FILLER_9_94 fill_1 + SOURCE DIST + PLACED ( 49920 33300 ) FS ;
    - FILLER_9_95 fill_1 + SOURCE DIST + PLACED ( 50400 33300 ) FS ;
    - FILLER_9_96 fill_1 + SOURCE DIST + PLACED ( 50880 33300 ) FS ;
    - FILLER_9_97 fill_1 + SOURCE DIST + PLACED ( 51360 33300 ) FS ;
    - FILLER_9_98 fill_1 + SOURCE DIST + PLACED ( 51840 33300 ) FS ;
    - FILLER_9_99 fill_1 + SOURCE DIST + PLACED ( 52320 33300 ) FS ;
    - TAP_TAPCELL_ROW_9_51 tap_1 + SOURCE DIST + FIXED ( 11040 33300 ) FS ;
    - TAP_TAPCELL_ROW_9_52 tap_1 + SOURCE DIST + FIXED ( 17280 33300 ) FS ;
    - TAP_TAPCELL_ROW_9_53 tap_1 + SOURCE DIST + FIXED ( 23520 33300 ) FS ;
    - TAP_TAPCELL_ROW_9_54 tap_1 + SOURCE DIST + FIXED ( 29760 33300 ) FS ;
    - TAP_TAPCELL_ROW_9_55 tap_1 + SOURCE DIST + FIXED ( 36000 33300 ) FS ;
    - TAP_TAPCELL_ROW_9_56 tap_1 + SOURCE DIST + FIXED ( 42240 33300 ) FS ;
    - TAP_TAPCELL_ROW_9_57 tap_1 + SOURCE DIST + FIXED ( 48480 33300 ) FS ;
    - TAP_TAPCELL_ROW_9_58 tap_1 + SOURCE DIST + FIXED ( 54720 33300 ) FS ;
    - TAP_TAPCELL_ROW_9_59 tap_1 + SOURCE DIST + FIXED ( 60960 33300 ) FS ;
    - TAP_TAPCELL_ROW_9_60 tap_1 + SOURCE DIST + FIXED ( 67200 33300 ) FS ;
    - TAP_TAPCELL_ROW_9_61 tap_1 + SOURCE DIST + FIXED ( 73440 33300 ) FS ;
    - ccs_r9_0 ccs_4 + FIXED ( 24000 33300 ) FS ;
    - ccs_r9_1 ccs_4 + FIXED ( 56160 33300 ) FS ;
    - sc_leaf_0 bufv_2 + PLACED ( 33600 33300 ) FS ;
    - sc_leaf_1 bufv_2 + PLACED ( 37440 33300 ) FS ;
    - scb_leaf_0 bufv_2 + PLACED ( 43680 33300 ) FS ;
    - scb_leaf_1 bufv_2 + PLACED ( 39840 33300 ) FS ;
END COMPONENTS
END DESIGN

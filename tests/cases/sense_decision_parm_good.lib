* The kit's 1.2 V model cards, cut down to their oxide lines
.model sg13g2_lv_nmos_psp psp103va             type          =  +1
+ toxo          =  '2.2404e-09*sg13g2_lv_nmos_toxo'                                           epsroxo       =  3.9
+ toxovo        =  '2.2404e-09*sg13g2_lv_nmos_toxovo'
.model sg13g2_lv_nmos_psp_rf pspnqs103va       type          =  +1
+ toxo          =  '2.2404e-09*sg13g2_lv_nmos_toxo'                                           epsroxo       =  3.9
.model sg13g2_lv_pmos_psp psp103va             type          =  -1
+ toxo          =  '1.9704e-09*sg13g2_lv_pmos_toxo'                                           epsroxo       =  3.9
+ toxovo        =  '1.9704e-09*sg13g2_lv_pmos_toxovo'

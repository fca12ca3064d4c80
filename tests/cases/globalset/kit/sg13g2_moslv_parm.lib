* made-up model file in the kit's form
.model sg13g2_lv_nmos_psp psp103va             type          =  +1
+ vfbo          = '-0.9*sg13g2_lv_nmos_vfbo'             vfbl          =  0.013965
+ ctl           =  '0.015*sg13g2_lv_nmos_ctl ' ctlexp        =  0.85719

.model sg13g2_lv_nmos_psp_rf pspnqs103va       type          =  +1
+ vfbo          = '-0.5*sg13g2_lv_nmos_vfbo'

.model sg13g2_lv_pmos_psp psp103va             type          =  -1
+ ctl           =  '0.007*sg13g2_lv_pmos_ctl'                                             ctlexp        =  1.4316

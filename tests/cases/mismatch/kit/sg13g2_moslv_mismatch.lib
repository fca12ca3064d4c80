* made-up mismatch parameters, every value different from the kit's

.param sg13g2_lv_nmos_delvto_mm  = 0.005
.param sg13g2_lv_nmos_factuo_mm  = 0.007
.param sg13g2_lv_nmos_dw_mm      = 3n
.param sg13g2_lv_nmos_dl_mm      = 1.5e-9

.param sg13g2_lv_pmos_delvto_mm  = 0.0031
.param sg13g2_lv_pmos_factuo_mm  = 0.0027
.param sg13g2_lv_pmos_dw_mm      = 6e-9
.param sg13g2_lv_pmos_dl_mm      = 2.5n

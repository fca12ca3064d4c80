* made-up statistical file in the kit's form
* values are one-sigma deviations
.param num_sigmas=2

.param mc_sg13g2_lv_nmos_ctl      ='gauss(sg13g2_lv_nmos_ctl_norm,      0.2, num_sigmas)'
.param mc_sg13g2_lv_nmos_vfbo     ='gauss(sg13g2_lv_nmos_vfbo_norm ,    4e-3, num_sigmas)'
.param mc_sg13g2_lv_pmos_ctl      ='gauss(sg13g2_lv_pmos_ctl_norm,      0.1  num_sigmas)'

.param sg13g2_lv_nmos_ctl         = mc_sg13g2_lv_nmos_ctl
.param sg13g2_lv_nmos_vfbo        = mc_sg13g2_lv_nmos_vfbo
.param sg13g2_lv_pmos_ctl         = mc_sg13g2_lv_pmos_ctl

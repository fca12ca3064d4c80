* made-up corner library in the kit's form
.LIB mos_tt
  .param sg13g2_lv_nmos_ctl    = 1.5
  .param sg13g2_lv_nmos_vfbo   = 1.0
  .param sg13g2_lv_pmos_ctl    = 2.0
  .include sg13g2_moslv_mod.lib
.ENDL mos_tt

.LIB mos_tt_mismatch
  .param sg13g2_lv_nmos_ctl    = 1.5
  .param sg13g2_lv_nmos_vfbo   = 1.0
  .param sg13g2_lv_pmos_ctl    = 2.0
  .include sg13g2_moslv_mismatch.lib
  .include sg13g2_moslv_mod_mismatch.lib
.ENDL mos_tt_mismatch

* Typical with statistical
.LIB mos_tt_stat
  .param sg13g2_lv_nmos_ctl_norm    = 1.5
  .param sg13g2_lv_nmos_vfbo_norm   = 1.0
  .param sg13g2_lv_pmos_ctl_norm    = -2.0

  .include sg13g2_moslv_stat.lib
  .include sg13g2_moslv_mod.lib
.ENDL mos_tt_stat

.LIB mos_ff
  .param sg13g2_lv_nmos_ctl    = 1.7
  .include sg13g2_moslv_mod.lib
.ENDL mos_ff

.LIB mos_ff_mismatch
  .param sg13g2_lv_nmos_ctl    = 1.7
  .include sg13g2_moslv_mismatch.lib
  .include sg13g2_moslv_mod_mismatch.lib
.ENDL mos_ff_mismatch

.LIB mos_hot
  .include sg13g2_moslv_mod.lib
.ENDL mos_hot

* Korlith line mismatch, threshold and mobility terms alone
* ============================================================================
* benches/tau_mc_threshold.sp    tau_mc with threshold and mobility draws only
* ============================================================================

.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt_mismatch
.include tau_mc.sp

* Length and width sigmas go to 1e-18 rather than 0, so every draw is still
* made and each sample stays paired with the same seed of tau_mc.
.param sg13g2_lv_nmos_dl_mm = 1e-18
.param sg13g2_lv_nmos_dw_mm = 1e-18
.param sg13g2_lv_pmos_dl_mm = 1e-18
.param sg13g2_lv_pmos_dw_mm = 1e-18

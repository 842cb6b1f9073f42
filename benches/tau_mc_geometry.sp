* Korlith line mismatch, length and width terms alone
* ============================================================================
* benches/tau_mc_geometry.sp    tau_mc with length and width draws only
* ============================================================================

.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt_mismatch
.include tau_mc.sp

* Threshold and mobility sigmas go to 1e-18 rather than 0, so every draw is
* still made and each sample stays paired with the same seed of tau_mc.
.param sg13g2_lv_nmos_delvto_mm = 1e-18
.param sg13g2_lv_nmos_factuo_mm = 1e-18
.param sg13g2_lv_pmos_delvto_mm = 1e-18
.param sg13g2_lv_pmos_factuo_mm = 1e-18

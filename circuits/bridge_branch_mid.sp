* ============================================================================
* circuits/bridge_branch_mid.sp    branch of the 0.745 V rails, full rail gate
* ============================================================================

.subckt bridge_branch_mid ep epn rail outa outb vss

* ==== Rail gate =============================================================
xpr  outa   epn    rail   rail     sg13_lv_pmos w=275u l=0.13u ng=28  $ trade curve point 0.92 (runs/branch_trade.txt)
xnr  rail   ep     outa   vss      sg13_lv_nmos w=230u l=0.13u ng=23  $ trade curve point 0.92, the NMOS gives more conductance per gate um at slow_cold

* ==== Ground switch =========================================================
xng  outb   ep     vss    vss      sg13_lv_nmos w=90u  l=0.13u ng=9   $ 872 ohm um at 0 V, slow_cold (switch_slow_cold), about 10 ohm

.ends bridge_branch_mid

* ============================================================================
* circuits/bridge_branch_low.sp    branch of a 0.22 V rail, NMOS rail gate
* ============================================================================

.subckt bridge_branch_low ep epn rail outa outb vss

* ==== Rail gate =============================================================
* A PMOS never turns on at 0.22 V, so epn is left unused here.
xnr  rail   ep     outa   vss      sg13_lv_nmos w=30u  l=0.13u ng=3   $ 1.2 to 1.8 kohm um near 0.1 V, slow_cold (switch_slow_cold); lobe share as the other rails in bridge

* ==== Ground switch =========================================================
xng  outb   ep     vss    vss      sg13_lv_nmos w=40u  l=0.13u ng=4   $ 872 ohm um at 0 V, slow_cold (switch_slow_cold), about 22 ohm

.ends bridge_branch_low

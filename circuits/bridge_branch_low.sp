* ============================================================================
* circuits/bridge_branch_low.sp    branch of the 0.238 V rails, NMOS rail gate
* ============================================================================

.subckt bridge_branch_low ep epn rail outa outb vss

* ==== Rail gate =============================================================
* A PMOS never turns on at 0.238 V, so epn is left unused here.
xnr  rail   ep     outa   vss      sg13_lv_nmos w=42u  l=0.13u ng=5   $ 1.2 to 1.8 kohm um near 0.1 V (switch_slow_cold), 1.4 times the first size for the lobe share at slow_cold (branch run)

* ==== Ground switch =========================================================
xng  outb   ep     vss    vss      sg13_lv_nmos w=56u  l=0.13u ng=6   $ 872 ohm um at 0 V, slow_cold (switch_slow_cold), about 16 ohm

.ends bridge_branch_low

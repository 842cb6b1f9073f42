* ============================================================================
* circuits/bridge_branch_high.sp    branch of the 1.08 V rails, PMOS rail gate
* ============================================================================

.subckt bridge_branch_high ep epn rail outa outb vss

* ==== Rail gate =============================================================
* An NMOS beside it adds no conductance at slow_cold and slows EP.
xpr  outa   epn    rail   rail     sg13_lv_pmos w=185u l=0.13u ng=18  $ trade curve point 0.92 (runs/branch_trade.txt), 33 ohm at slow_cold with xng

* ==== Ground switch =========================================================
xng  outb   ep     vss    vss      sg13_lv_nmos w=90u  l=0.13u ng=9   $ 872 ohm um at 0 V, slow_cold (switch_slow_cold), about 10 ohm

.ends bridge_branch_high

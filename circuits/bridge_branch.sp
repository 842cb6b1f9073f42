* ============================================================================
* circuits/bridge_branch.sp    series switch pairs of one bridge branch
* ============================================================================

* The stop switch of each pair sits on the supply side (rail or vss). Its
* middle node then idles at the rail or at ground, so the start switch does
* not have to charge it inside the window. With the start switch next to the
* rail the same branch gave about 30 % less lobe amplitude.

.subckt bridge_branch start startb stop stopb rail outa outb vdd_drv vss

* ==== Rail side, stop switch ================================================
xpb  rail   stop   mida   vdd_drv  sg13_lv_pmos w=400u l=0.13u ng=40 $ 2.6 kohm um at 1.0 V (switch_typical), 6.5 ohm
xnb  rail   stopb  mida   vss      sg13_lv_nmos w=80u  l=0.13u ng=8  $ 1.1 kohm um at 0.22 V (switch_typical), 14 ohm on the low rails

* ==== Rail side, start switch ===============================================
xpa  mida   startb outa   vdd_drv  sg13_lv_pmos w=400u l=0.13u ng=40 $ as xpb, so E and EB carry equal gates
xna  mida   start  outa   vss      sg13_lv_nmos w=80u  l=0.13u ng=8  $ as xnb

* ==== Ground side ===========================================================
xnc  outb   start  midb   vss      sg13_lv_nmos w=200u l=0.13u ng=20 $ 0.8 kohm um near 0.1 V (switch_typical), 4 ohm
xnd  midb   stopb  vss    vss      sg13_lv_nmos w=200u l=0.13u ng=20 $ as xnc

.ends bridge_branch

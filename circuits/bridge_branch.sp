* ============================================================================
* circuits/bridge_branch.sp    series switch pairs of one bridge branch
* ============================================================================

* The stop switch of each pair sits on the supply side (rail or vss). Its
* middle node then idles at the rail or at ground, so the start switch does
* not have to charge it inside the window. With the start switch next to the
* rail the same branch gave about 30 % less lobe amplitude.
*
* The amplitude is set by the output capacitance rather than by the switch
* resistance. After its window a branch stays on its outputs through the start
* pair, so its middle node and start channels load every later lobe. The
* devices that hang on the outputs (xpa, xna, xnc) are therefore kept small.
* The branch measures 63 ohm at dc, yet a 26 ohm version with wider start
* switches gave 0.47 Vpp in the whole circuit against 0.65 Vpp for this one.

.subckt bridge_branch start startb stop stopb rail outa outb vdd_drv vss

* ==== Rail side, stop switch ================================================
* The well of xpb is its source, the rail, so it carries no back bias and
* needs a well of its own.
xpb  rail   stop   mida   rail     sg13_lv_pmos w=340u l=0.13u ng=34 $ 2.6 kohm um at 1.0 V (switch_typical), 7.7 ohm
xnb  rail   stopb  mida   vss      sg13_lv_nmos w=20u  l=0.13u ng=2  $ 1.1 kohm um at 0.22 V (switch_typical), 56 ohm sets the low-rail lobes

* ==== Rail side, start switch ===============================================
xpa  mida   startb outa   vdd_drv  sg13_lv_pmos w=80u  l=0.13u ng=8  $ source 0.1 to 0.3 V under the rail, 4.7 kohm um at 0.8 V (switch_typical)
xna  mida   start  outa   vss      sg13_lv_nmos w=150u l=0.13u ng=15 $ source at outa, 0 to 0.5 V, 0.7 to 4.2 kohm um (switch_typical)

* ==== Ground side ===========================================================
xnc  outb   start  midb   vss      sg13_lv_nmos w=100u l=0.13u ng=10 $ 0.8 kohm um near 0.1 V (switch_typical), 8 ohm
xnd  midb   stopb  vss    vss      sg13_lv_nmos w=120u l=0.13u ng=12 $ 0.7 kohm um at 0 V (switch_typical), 6 ohm

.ends bridge_branch

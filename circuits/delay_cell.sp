* ============================================================================
* circuits/delay_cell.sp    pseudo-differential delay stage with switched loads
* ============================================================================
*
* In the forward wave ina rises and inb falls, so outa falls and outb rises in
* every cell. The line swaps the rails between cells to keep it that way, and
* each edge is the crossing of the two rails.
*
* Every main device is drawn as three separate transistors side by side.
* Each carries its own threshold, length and width error, so the three
* average them. The layout script draws them apart.

.subckt delay_cell ina inb outa outb vw vwp rst vdd vss

* ==== Main inverters =========================================================
* Sized on the extracted line, whose rails carry about 31 fF of wiring each.
xna1   outa  ina   vss   vss  sg13_lv_nmos  w=3.75u l=0.13u  ng=2  $ one of three; 3 um left the falling rail 7 ps late and slow_hot code 0 at 67.9 ps
xna2   outa  ina   vss   vss  sg13_lv_nmos  w=3.75u l=0.13u  ng=2  $ drawn apart from xna1 and xna3
xna3   outa  ina   vss   vss  sg13_lv_nmos  w=3.75u l=0.13u  ng=2  $ drawn apart from xna1 and xna2
xpa1   outa  ina   vdd   vdd  sg13_lv_pmos  w=6.8u  l=0.13u  ng=2  $ P/N 1.8; with 3.75 um gave 60.4 ps at slow_hot code 0, 6.5 um 61.5 ps
xpa2   outa  ina   vdd   vdd  sg13_lv_pmos  w=6.8u  l=0.13u  ng=2  $ drawn apart from xpa1 and xpa3
xpa3   outa  ina   vdd   vdd  sg13_lv_pmos  w=6.8u  l=0.13u  ng=2  $ drawn apart from xpa1 and xpa2
xnb1   outb  inb   vss   vss  sg13_lv_nmos  w=3.75u l=0.13u  ng=2  $ same as xna1
xnb2   outb  inb   vss   vss  sg13_lv_nmos  w=3.75u l=0.13u  ng=2  $ same as xna2
xnb3   outb  inb   vss   vss  sg13_lv_nmos  w=3.75u l=0.13u  ng=2  $ same as xna3
xpb1   outb  inb   vdd   vdd  sg13_lv_pmos  w=6.8u  l=0.13u  ng=2  $ same as xpa1
xpb2   outb  inb   vdd   vdd  sg13_lv_pmos  w=6.8u  l=0.13u  ng=2  $ same as xpa2
xpb3   outb  inb   vdd   vdd  sg13_lv_pmos  w=6.8u  l=0.13u  ng=2  $ same as xpa3

* ==== Keepers ================================================================
* A skew left by one cell comes back with the opposite sign in the next one.
* Keepers of a quarter of the main stage damp it by about 0.6 per cell;
* weaker ones left 20 ps of alternating skew at the heaviest load.
xkna   outa  outb  vss   vss  sg13_lv_nmos  w=2.2u  l=0.13u  ng=1  $ a quarter of the main NMOS
xkpa   outa  outb  vdd   vdd  sg13_lv_pmos  w=3.7u  l=0.13u  ng=1  $ ratio near the main stage
xknb   outb  outa  vss   vss  sg13_lv_nmos  w=2.2u  l=0.13u  ng=1  $ same as xkna
xkpb   outb  outa  vdd   vdd  sg13_lv_pmos  w=3.7u  l=0.13u  ng=1  $ same as xkpa

* ==== Switched loads =========================================================
* outb idles low and outa idles high, so both plates of each load rest at a
* full rail between pulses and tau does not depend on the idle time. The
* loads are drawn tall and narrow, so the slot is no wider than its devices.
xsn    outb  vw    loadn vss  sg13_lv_nmos  w=10.5u l=0.13u  ng=2  $ 9 um gave 76.5 ps at fast_cold code 31 with the wider mains, 10.5 um 79.4 ps
xcn    loadn vss   cap_cmim   w=17.4u l=32u                        $ about 830 fF; 30.4 um long left fast_cold code 31 at 75.5 ps with 3.75 um mains
xsp    outa  vwp   loadp vdd  sg13_lv_pmos  w=24u   l=0.13u  ng=4  $ 2.3 times xsn; at 1.77 times the rising rail lagged 8 ps at slow_cold code 31; four fingers keep the row low
xcp    loadp vdd   cap_cmim   w=18.2u l=28u                        $ a little under xcn, as before

* With its switch off at the low codes a plate is held only by leakage, and
* the whole circuit's operating point failed at slow_cold code 0 until each
* plate was set to its rail. The rest devices are small and long, and off at
* the high codes.
xrestn loadn vwp   vss   vss  sg13_lv_nmos  w=0.3u  l=1u     ng=1  $ on while vwp is high
xrestp loadp vw    vdd   vdd  sg13_lv_pmos  w=0.3u  l=1u     ng=1  $ on while vw is low

* ==== Kick cancellers ========================================================
* As the wave passes, the channel charge of each switch leaves its gate and
* lifts vw (and pulls vwp down), by 15 and 21 mV at typical code 16 behind
* the DAC's 3 pF, so every later cell was slower and tau6 came out 5 % above
* tau1. Each canceller is a long gate of about the switch's area on the
* opposite rail, with its channel on the switch's gate line, so it draws the
* same charge back from that line as the rail crosses it. At code 0 it has no
* channel and loads the rail with its overlap alone.
*
* Source and drain sit on vw and vwp, not on the rail. Magic gives a device
* whose source and drain are one net that net's whole diffusion a second
* time, which put 7.4 pm2 and 92 um of junction on each rail and cost 8 % of
* tau at slow_hot code 0. On vw it adds a few fF to 3 pF.
xkickn vw    outa  vw    vdd  sg13_lv_pmos  w=2.2u  l=0.7u   ng=1  $ mirror of xsn in gate area; channel from outa = vw - |vtp| down
xkickp vwp   outb  vwp   vss  sg13_lv_nmos  w=3.5u  l=0.9u   ng=1  $ mirror of xsp; channel from outb = vwp + vtn up

* ==== Reset ==================================================================
xrst   outb  rst   vss   vss  sg13_lv_nmos  w=1u    l=0.13u  ng=1  $ helps the idle inputs, which set every cell on their own; small, its drain loads outb
xdummy outa  vss   vss   vss  sg13_lv_nmos  w=1u     l=0.13u  ng=1  $ off, matches the drain load of xrst on outa

.ends delay_cell

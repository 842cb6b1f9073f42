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
xna1   outa  ina   vss   vss  sg13_lv_nmos  w=3u    l=0.13u  ng=2  $ one of three, 9 um in all: slow_hot 58.4 ps at the lowest vw, two gave 61.5 ps (line sweep)
xna2   outa  ina   vss   vss  sg13_lv_nmos  w=3u    l=0.13u  ng=2  $ drawn apart from xna1 and xna3
xna3   outa  ina   vss   vss  sg13_lv_nmos  w=3u    l=0.13u  ng=2  $ drawn apart from xna1 and xna2
xpa1   outa  ina   vdd   vdd  sg13_lv_pmos  w=6.5u  l=0.13u  ng=2  $ P/N 2.2; 2.33 let the rising rail lead by 13 ps at high vw, 2 lag by 7 ps
xpa2   outa  ina   vdd   vdd  sg13_lv_pmos  w=6.5u  l=0.13u  ng=2  $ drawn apart from xpa1 and xpa3
xpa3   outa  ina   vdd   vdd  sg13_lv_pmos  w=6.5u  l=0.13u  ng=2  $ drawn apart from xpa1 and xpa2
xnb1   outb  inb   vss   vss  sg13_lv_nmos  w=3u    l=0.13u  ng=2  $ same as xna1
xnb2   outb  inb   vss   vss  sg13_lv_nmos  w=3u    l=0.13u  ng=2  $ same as xna2
xnb3   outb  inb   vss   vss  sg13_lv_nmos  w=3u    l=0.13u  ng=2  $ same as xna3
xpb1   outb  inb   vdd   vdd  sg13_lv_pmos  w=6.5u  l=0.13u  ng=2  $ same as xpa1
xpb2   outb  inb   vdd   vdd  sg13_lv_pmos  w=6.5u  l=0.13u  ng=2  $ same as xpa2
xpb3   outb  inb   vdd   vdd  sg13_lv_pmos  w=6.5u  l=0.13u  ng=2  $ same as xpa3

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
* full rail between pulses and tau does not depend on the idle time.
xsn    outb  vw    loadn vss  sg13_lv_nmos  w=9u    l=0.13u  ng=2  $ charges the load within the edge; 6 um with 860 fF cost 8.7 pJ at typical code 16
xcn    loadn vss   cap_cmim   w=23u  l=23u                         $ 790 fF, fast_cold reaches 76 ps within the code range (line sweep)
xsp    outa  vwp   loadp vdd  sg13_lv_pmos  w=16u   l=0.13u  ng=2  $ 1.75 times xsn, 1.5 and 2 times left 9 and -5 ps of skew at high vw
xcp    loadp vdd   cap_cmim   w=22u  l=22u                         $ a little under xcn, centres the rail skew over the code range

* ==== Kick cancellers ========================================================
* As the wave passes, the channel charge of each switch leaves its gate and
* lifts vw (and pulls vwp down), by 15 and 21 mV at typical code 16 behind
* the DAC's 3 pF, so every later cell was slower and tau6 came out 5 % above
* tau1. Each canceller is a gate of about the switch's area on the opposite
* rail, which takes back the same charge. Long and narrow, it adds little
* drain capacitance at the low codes.
xkickn outa  vw    outa  vss  sg13_lv_nmos  w=1.9u  l=0.7u   ng=1  $ about the gate area of xsn; vw now moves 0.3 mV over the pulse (tau_mc nominal)
xkickp outb  vwp   outb  vdd  sg13_lv_pmos  w=2.9u  l=0.9u   ng=1  $ about the gate area of xsp; 2 um left vwp 2.7 mV low at the last cell

* ==== Reset ==================================================================
xrst   outb  rst   vss   vss  sg13_lv_nmos  w=1u    l=0.13u  ng=1  $ helps the idle inputs, which set every cell on their own; small, its drain loads outb
xdummy outa  vss   vss   vss  sg13_lv_nmos  w=1u     l=0.13u  ng=1  $ off, matches the drain load of xrst on outa

.ends delay_cell

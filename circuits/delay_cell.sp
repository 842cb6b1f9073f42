* ============================================================================
* circuits/delay_cell.sp    pseudo-differential delay stage with switched loads
* ============================================================================
*
* In the forward wave ina rises and inb falls, so outa falls and outb rises in
* every cell. The line swaps the rails between cells to keep it that way, and
* each edge is the crossing of the two rails.

.subckt delay_cell ina inb outa outb vw vwp rst vdd vss

* ==== Main inverters =========================================================
xna    outa  ina   vss   vss  sg13_lv_nmos  w=3u    l=0.13u  ng=2  $ 24 ps at vw = 0.3 V, slow_hot 61 ps against 62 (line sweep)
xpa    outa  ina   vdd   vdd  sg13_lv_pmos  w=5.5u  l=0.13u  ng=2  $ above 1.5 times the NMOS, the rising rail carries the heavier load
xnb    outb  inb   vss   vss  sg13_lv_nmos  w=3u    l=0.13u  ng=2  $ same as xna
xpb    outb  inb   vdd   vdd  sg13_lv_pmos  w=5.5u  l=0.13u  ng=2  $ same as xpa

* ==== Keepers ================================================================
* Cross-coupled so the two rails cross together. Larger keepers lock the rails
* harder but fight the main inverters at the start of every edge.
xkna   outa  outb  vss   vss  sg13_lv_nmos  w=0.7u  l=0.13u  ng=1  $ about a quarter of the main stage
xkpa   outa  outb  vdd   vdd  sg13_lv_pmos  w=1u    l=0.13u  ng=1  $ ratio as the main stage
xknb   outb  outa  vss   vss  sg13_lv_nmos  w=0.7u  l=0.13u  ng=1  $ same as xkna
xkpb   outb  outa  vdd   vdd  sg13_lv_pmos  w=1u    l=0.13u  ng=1  $ same as xkpa

* ==== Switched loads =========================================================
* outb idles low and outa idles high, so both plates of each load rest at a
* full rail between pulses and tau does not depend on the idle time.
xsn    outb  vw    loadn vss  sg13_lv_nmos  w=5u    l=0.13u  ng=2  $ 140 ohm at vw = vdd (switch_fast_cold), 20 ps with the load
xcn    loadn vss   cap_cmim   w=9.5u l=9.5u                        $ 135 fF, a little under xcp to keep rail skew within 3 ps at vw = vdd
xsp    outa  vwp   loadp vdd  sg13_lv_pmos  w=10u   l=0.13u  ng=2  $ twice xsn, mirror of the NMOS load
xcp    loadp vdd   cap_cmim   w=10u  l=10u                         $ 150 fF, fast_cold reaches 78 ps at vw = vdd (line sweep)

* ==== Reset ==================================================================
xrst   outb  rst   vss   vss  sg13_lv_nmos  w=1u    l=0.13u  ng=1  $ overrides the 1 um keeper PMOS at every corner
xdummy outa  vss   vss   vss  sg13_lv_nmos  w=1u    l=0.13u  ng=1  $ off, matches the drain load of xrst on outa

.ends delay_cell

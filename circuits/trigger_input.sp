* ============================================================================
* circuits/trigger_input.sp    one-shot that launches and ends the delay line
* ============================================================================

.subckt trigger_input trig en done ina inb rst vdd vss

* ==== Line state ============================================================
* The line is busy from an accepted trig edge (Q high) until E6 falls at the
* end of the return wave. rst asserts only while the line is idle and en has
* been low for the delay of the en chain, so a disable never cuts a forward
* or a return wave. The delay is longer than the flop's slowest resolution
* near its setup time, so an edge that the flop still accepts raises Q before
* rst can rise. en rising releases rst at once, through the undelayed input.
* At power-up en is low and the flop is cleared by rst.
xdoneb   doneb   done    vdd  vss  sg13g2_inv_1
xdonebuf donebuf doneb   vdd  vss  sg13g2_inv_1
xen1     en1     en      vdd  vss  sg13g2_dlygate4sd3_1
xen2     en2     en1     vdd  vss  sg13g2_dlygate4sd3_1
xen3     enlate  en2     vdd  vss  sg13g2_dlygate4sd3_1
xidle    idle    en  enlate  q  donebuf  vdd  vss  sg13g2_nor4_1
xrst     rst     idle    vdd  vss  sg13g2_buf_2

* ==== Pulse flop ============================================================
* The kit flop samples en at the rising edge of trig. It is cleared while E6
* is high, so trig edges are ignored until the return wave has left the line.
xclr     clearb  donebuf rst  vdd  vss  sg13g2_nor2_1
xff      q       qb      trig  en  clearb  vdd  vss  sg13g2_dfrbp_1

* ==== Matched output pair ===================================================
* Q_N of the flop leads Q by one inverter, so the qb side of the first stage
* is made weaker and cross-coupled keepers lock both stages.
xm1    a1   q    vss  vss  sg13_lv_nmos  w=2u    l=0.13u         $ 2/3 um at fan-out 3 into the output stage (inverter_typical)
xm2    a1   q    vdd  vdd  sg13_lv_pmos  w=3u    l=0.13u         $ 1.5 times the NMOS (inverter_typical)
xm3    b1   qb   vss  vss  sg13_lv_nmos  w=1.6u  l=0.13u         $ 0.8 of xm1, delays b1 by the lead of Q_N
xm4    b1   qb   vdd  vdd  sg13_lv_pmos  w=2.4u  l=0.13u         $ 1.5 times xm3
xm5    b1   a1   vss  vss  sg13_lv_nmos  w=2u    l=0.13u         $ keeper as strong as the 2/3 um driver
xm6    b1   a1   vdd  vdd  sg13_lv_pmos  w=3u    l=0.13u         $ as xm2
xm7    a1   b1   vss  vss  sg13_lv_nmos  w=2u    l=0.13u         $ as xm5, the mirror keeper
xm8    a1   b1   vdd  vdd  sg13_lv_pmos  w=3u    l=0.13u         $ as xm6

xm9    ina  a1   vss  vss  sg13_lv_nmos  w=6u    l=0.13u  ng=4   $ the lead cell input is 28.5 um of gate (three 3/6.5 um pairs), fan-out about 3
xm10   ina  a1   vdd  vdd  sg13_lv_pmos  w=9.6u  l=0.13u  ng=4   $ 1.6 times the NMOS equalises rise and fall against the keeper
xm11   inb  b1   vss  vss  sg13_lv_nmos  w=6u    l=0.13u  ng=4   $ as xm9, inb carries the same lead-cell load
xm12   inb  b1   vdd  vdd  sg13_lv_pmos  w=9.6u  l=0.13u  ng=4   $ as xm10
xm13   inb  ina  vss  vss  sg13_lv_nmos  w=3u    l=0.13u  ng=2   $ keepers at half the output stage lock ina and inb
xm14   inb  ina  vdd  vdd  sg13_lv_pmos  w=4.8u  l=0.13u  ng=2   $ half of xm10
xm15   ina  inb  vss  vss  sg13_lv_nmos  w=3u    l=0.13u  ng=2   $ as xm13
xm16   ina  inb  vdd  vdd  sg13_lv_pmos  w=4.8u  l=0.13u  ng=2   $ as xm14

.ends trigger_input

* ============================================================================
* circuits/supply_decap.sp    damped thick-oxide and MIM supply decoupling
* ============================================================================
*
* One instance holds 7040 um2 of thick-oxide gate (20.8 pF at typical and
* 1.2 V, ac run, about 3 fF/um2) under 10000 um2 of cap_cmim (15.2 pF at
* 1.52 fF/um2), so it takes about 100 um by 100 um with the gate filling
* 70 % of the footprint. Thick oxide is used because thin-oxide gate leaked
* 320 nA/pF at fast_hot (12 uA for 38 pF, op run).
*
* The series resistance, 6.9 ohm in all, damps the 1 nH bond-wire tank. Two
* of the four MIM plates sit on vsup without it and supply the fast edge
* current of the drivers. On vdd_drv (five instances) the impedance peaks at
* 4.7 ohm near 350 MHz against 2.2 ohm characteristic impedance, so Q is
* about 2. With three instances and every plate behind the resistor the peak
* fell to 4.2 ohm, but the late edges rose more slowly and the pulse lost 2 %
* of its amplitude. With all four plates undamped the droop fell only from
* 6.5 to 6.3 %.

.subckt supply_decap vsup vss

* ==== Damping resistor ======================================================
xr1   vsup   plate  vss  rppd  w=56u  l=1u  b=0  $ (260 ohm + 70 ohm um contacts) / 56 um = 5.9 ohm

* ==== Thick-oxide gate capacitance ==========================================
* The kit model puts a fixed 35 ohm gate resistance (rgo) on every device
* instance whatever its finger count, so the gate is split into sixteen
* instances to keep that artefact near 1 ohm of the series resistance.

* quadrant 1
xm1   vss    plate  vss  vss   sg13_hv_nmos  w=110u  l=4u  ng=11  $ 10 um fingers, 4 um long, 1.3 pF at 1.08 to 1.2 V (ac run)
xm2   vss    plate  vss  vss   sg13_hv_nmos  w=110u  l=4u  ng=11
xm3   vss    plate  vss  vss   sg13_hv_nmos  w=110u  l=4u  ng=11
xm4   vss    plate  vss  vss   sg13_hv_nmos  w=110u  l=4u  ng=11

* quadrant 2
xm5   vss    plate  vss  vss   sg13_hv_nmos  w=110u  l=4u  ng=11
xm6   vss    plate  vss  vss   sg13_hv_nmos  w=110u  l=4u  ng=11
xm7   vss    plate  vss  vss   sg13_hv_nmos  w=110u  l=4u  ng=11
xm8   vss    plate  vss  vss   sg13_hv_nmos  w=110u  l=4u  ng=11

* quadrant 3
xm9   vss    plate  vss  vss   sg13_hv_nmos  w=110u  l=4u  ng=11
xm10  vss    plate  vss  vss   sg13_hv_nmos  w=110u  l=4u  ng=11
xm11  vss    plate  vss  vss   sg13_hv_nmos  w=110u  l=4u  ng=11
xm12  vss    plate  vss  vss   sg13_hv_nmos  w=110u  l=4u  ng=11

* quadrant 4
xm13  vss    plate  vss  vss   sg13_hv_nmos  w=110u  l=4u  ng=11
xm14  vss    plate  vss  vss   sg13_hv_nmos  w=110u  l=4u  ng=11
xm15  vss    plate  vss  vss   sg13_hv_nmos  w=110u  l=4u  ng=11
xm16  vss    plate  vss  vss   sg13_hv_nmos  w=110u  l=4u  ng=11

* ==== MIM capacitance above the gate ========================================
xc1   vsup   vss  cap_cmim  w=50u  l=50u  $ 1.52 fF/um2, 3.8 pF per quadrant, undamped
xc2   vsup   vss  cap_cmim  w=50u  l=50u
xc3   plate  vss  cap_cmim  w=50u  l=50u  $ damped
xc4   plate  vss  cap_cmim  w=50u  l=50u

.ends supply_decap

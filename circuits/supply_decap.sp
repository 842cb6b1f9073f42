* ============================================================================
* circuits/supply_decap.sp    damped thick-oxide and MIM supply decoupling
* ============================================================================
*
* One instance holds 7040 um2 of thick-oxide gate (30.3 pF at 4.3 fF/um2)
* under 10000 um2 of cap_cmim (15.2 pF at 1.52 fF/um2), so it takes about
* 100 um by 100 um with the gate filling 70 % of the footprint. Thick oxide
* is used because thin-oxide gate leaks about 50 nA/pF at fast_hot.
*
* The series resistance, 6.9 ohm in all, holds Q of the 1 nH bond-wire tank
* near 1 with two instances on vdd (3.3 ohm characteristic impedance) and
* three on vdd_drv (2.7 ohm). Above about 100 MHz the decoupling looks like
* this resistance, so a current step drops across it.

.subckt supply_decap vsup vss

* ==== Damping resistor ======================================================
xr1   vsup   plate  vss  rppd  w=56u  l=1u  b=0  $ (260 ohm + 70 ohm um contacts) / 56 um = 5.9 ohm

* ==== Thick-oxide gate capacitance ==========================================
* The kit model puts a fixed 35 ohm gate resistance (rgo) on every device
* instance whatever its finger count, so the gate is split into sixteen
* instances to keep that artefact near 1 ohm of the series resistance.

* quadrant 1
xm1   vss    plate  vss  vss   sg13_hv_nmos  w=110u  l=4u  ng=11  $ 10 um fingers, 4 um long, 1.9 pF at 1.08 to 1.32 V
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
xc1   plate  vss  cap_cmim  w=50u  l=50u  $ 1.52 fF/um2, 3.8 pF per quadrant
xc2   plate  vss  cap_cmim  w=50u  l=50u
xc3   plate  vss  cap_cmim  w=50u  l=50u
xc4   plate  vss  cap_cmim  w=50u  l=50u

.ends supply_decap

* ============================================================================
* circuits/edge_driver.sp    tapered four-stage buffer for one bridge edge
* ============================================================================

.subckt edge_driver in out vdd_drv vss

* ==== Stage 1 ===============================================================
xn1  n1     in     vss      vss      sg13_lv_nmos w=5u   l=0.13u ng=1  $ 15 um of gate, three 2/3 um inverters of balun load
xp1  n1     in     vdd_drv  vdd_drv  sg13_lv_pmos w=10u  l=0.13u ng=1

* ==== Stage 2 ===============================================================
xn2  n2     n1     vss      vss      sg13_lv_nmos w=12u  l=0.13u ng=2  $ fan-out 2.4, 28 ps at fan-out 2 (inverter_typical)
xp2  n2     n1     vdd_drv  vdd_drv  sg13_lv_pmos w=24u  l=0.13u ng=3

* ==== Stage 3 ===============================================================
xn3  n3     n2     vss      vss      sg13_lv_nmos w=28u  l=0.13u ng=3  $ fan-out 2.3
xp3  n3     n2     vdd_drv  vdd_drv  sg13_lv_pmos w=56u  l=0.13u ng=6

* ==== Output stage ==========================================================
xn4  out    n3     vss      vss      sg13_lv_nmos w=70u  l=0.13u ng=7  $ fan-out 2.5, then about 0.7 pF of switch gates
xp4  out    n3     vdd_drv  vdd_drv  sg13_lv_pmos w=140u l=0.13u ng=14 $ 0.17 against 0.35 mA/um at 1.2 V (gmid_typical), so twice the NMOS

.ends edge_driver

* ============================================================================
* circuits/edge_driver.sp    tapered four-stage buffer for one bridge edge
* ============================================================================
*
* An E output rises into about 0.9 pF of switch gates and an EB output falls
* into about 0.4 pF, so the output stage carries four times its NMOS width in
* PMOS. In the whole circuit E rises in 43 to 59 ps (10 to 90 %) and EB falls
* in 39 to 45 ps.
*
* The first stage takes its input from the vdd domain but runs from vdd_drv,
* so droop of vdd_drv delays the falling EB path more than the rising E path
* (about 1.2 ps per 10 mV). A smaller first stage made this worse.

.subckt edge_driver in out vdd_drv vss

* ==== Stage 1 ===============================================================
xn1  n1     in     vss      vss      sg13_lv_nmos w=3u    l=0.13u ng=1  $ fan-out about 6 on the 1/1.5 um balun with done gate, keeper and wire
xp1  n1     in     vdd_drv  vdd_drv  sg13_lv_pmos w=5.8u  l=0.13u ng=2  $ P/N 1.93 cancels the 13 to 15 ps lag of the balun's E behind EB

* ==== Stage 2 ===============================================================
xn2  n2     n1     vss      vss      sg13_lv_nmos w=9u    l=0.13u ng=2  $ fan-out 3, about 35 ps per stage (inverter_typical)
xp2  n2     n1     vdd_drv  vdd_drv  sg13_lv_pmos w=18u   l=0.13u ng=4  $ 0.17 against 0.35 mA/um at 1.2 V (gmid_typical)

* ==== Stage 3 ===============================================================
xn3  n3     n2     vss      vss      sg13_lv_nmos w=24u   l=0.13u ng=3  $ fan-out 2.7
xp3  n3     n2     vdd_drv  vdd_drv  sg13_lv_pmos w=50u   l=0.13u ng=5  $ about twice the NMOS, as the stage before

* ==== Output stage ==========================================================
xn4  out    n3     vss      vss      sg13_lv_nmos w=46u   l=0.13u ng=5  $ 16 mA at 0.35 mA/um (gmid_typical) for the EB load
xp4  out    n3     vdd_drv  vdd_drv  sg13_lv_pmos w=190u  l=0.13u ng=19 $ 32 mA at 0.17 mA/um for the E load

.ends edge_driver

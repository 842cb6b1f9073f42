* ============================================================================
* circuits/edge_driver.sp    three tapered inverters carrying one edge
* ============================================================================
*
* Every chain has the same first stage, so each balun output sees the same
* load whatever the chain drives. Stages 2 and 3 are set per instance by
* their widths in um. Stage 3 drives its pulse-gate input at a fan-out of
* about 3.5. The device of stage 2 that is idle on the forward edge only
* loads stage 1, and its width sets the delay of the chain, so every window
* starts at the same time and every stop lags by about one gate ramp. The
* active device of stage 2 is chosen per chain so that the delay tracks the
* corners like the other chains (bridge runs at five corners), and the idle
* device is trimmed in the whole circuit, where the balun edges are slow.

.subckt edge_driver in out vdd_drv vss n_stage2=3 p_stage2=6 n_stage3=12 p_stage3=24

* ==== Stage 1 ===============================================================
xn1  n1     in     vss      vss      sg13_lv_nmos w=1.5u     l=0.13u ng=1     $ two chains per balun output, 3 um N and 6 um P in all
xp1  n1     in     vdd_drv  vdd_drv  sg13_lv_pmos w=3u       l=0.13u ng=1     $ P/N 2 (inverter_typical)

* ==== Stage 2 ===============================================================
xn2  n2     n1     vss      vss      sg13_lv_nmos w={n_stage2*1u}  l=0.13u ng={max(1,floor(n_stage2/1+0.5))}  $ active: corner tracking (bridge runs); idle: delay trim (chain trim)
xp2  n2     n1     vdd_drv  vdd_drv  sg13_lv_pmos w={p_stage2*1u}  l=0.13u ng={max(1,floor(p_stage2/2+0.5))}  $ as xn2

* ==== Stage 3 ===============================================================
xn3  out    n2     vss      vss      sg13_lv_nmos w={n_stage3*1u}  l=0.13u ng={max(1,floor(n_stage3/2+0.5))}  $ fan-out 3.5 into the pulse gate, 70 % in the active device
xp3  out    n2     vdd_drv  vdd_drv  sg13_lv_pmos w={p_stage3*1u}  l=0.13u ng={max(1,floor(p_stage3/4+0.5))}  $ as xn3

.ends edge_driver

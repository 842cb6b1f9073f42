* ============================================================================
* circuits/pulse_gate.sp    NOR and NAND forming EP and EPN of one branch
* ============================================================================
*
* Ports carry polarities, not block names: eb_start falls and e_start rises
* when the window opens, e_stop rises and eb_stop falls when it closes. On the
* return wave eb_start rises and e_start falls first, so neither gate pulses
* again.
*
* In each series stack the start device sits at the output and the stop
* device at the supply. The stop input settles long before the start edge,
* so the inner node already sits at the rail when the window opens.
*
* Sizes are finger counts, set per instance for the switches of the branch.
* The NAND gets about 1.5 times the NOR's width in NMOS, which matches EPN
* to EP within a few ps.

.subckt pulse_gate e_start eb_start e_stop eb_stop ep epn vdd_drv vss ep_up=37 ep_down=41 epn_down=55 epn_up=32

* ==== NOR, EP for the NMOS switches =========================================
xpns  ep_mid   e_stop    vdd_drv  vdd_drv  sg13_lv_pmos w={ep_up*4u}    l=0.13u ng={ep_up}     $ series pull-up, EP rise about 45 ps at slow_cold (bridge run)
xpnt  ep       eb_start  ep_mid   vdd_drv  sg13_lv_pmos w={ep_up*4u}    l=0.13u ng={ep_up}     $ as xpns
xnns  ep       e_stop    vss      vss      sg13_lv_nmos w={ep_down*2u}  l=0.13u ng={ep_down}   $ sharp stop, a slow fall turned the overlap into crowbar current (bridge run)
xnnt  ep       eb_start  vss      vss      sg13_lv_nmos w=2u            l=0.13u ng=1           $ holds EP low before the window and on the return only

* ==== NAND, EPN for the PMOS switches =======================================
xnas  epn_mid  eb_stop   vss      vss      sg13_lv_nmos w={epn_down*2u} l=0.13u ng={epn_down}  $ series pull-down, EPN fall matched to the EP rise (bridge run)
xnat  epn      e_start   epn_mid  vss      sg13_lv_nmos w={epn_down*2u} l=0.13u ng={epn_down}  $ as xnas
xpas  epn      eb_stop   vdd_drv  vdd_drv  sg13_lv_pmos w={epn_up*4u}   l=0.13u ng={epn_up}    $ sharp stop, as xnns
xpat  epn      e_start   vdd_drv  vdd_drv  sg13_lv_pmos w=4u            l=0.13u ng=1           $ holds EPN high before the window and on the return only

.ends pulse_gate

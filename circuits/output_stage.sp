* ============================================================================
* circuits/output_stage.sp    edge drivers, pulse gates, bridge and short
* ============================================================================
*
* Branch n conducts between E(n-1) and E(n), its rail on outp for odd n and
* on outn for even n, so the weights run + - + - + -. Each driver inverts, so
* the chain of E(k) carries the polarity of EB(k) and is wired by polarity.
* Wire capacitors are estimates until the stage is drawn.

.subckt output_stage e0 e1 e2 e3 e4 e5 e6 eb0 eb1 eb2 eb3 eb4 eb5 eb6
+ rail1 rail2 rail3 rail4 rail5 rail6 outp outn vdd_drv vss

* ==== Start chains ============================================================
* The chain of E(k) feeds the NOR of branch k+1, the chain of EB(k) its NAND.
* The chain of E0 also drives the short stage's EB0 gates. The chain of E6
* feeds a seventh NOR whose output es6 drives the short stage's E6 gates, so
* that the sixth window ends through the same edge and the same two stage
* types as the others do. The NAND chains of the 0.22 V branches and the
* chains on open outputs are minimum size. They are kept so that every balun
* output carries exactly two first stages.
*
* Active stage-2 and stage-3 widths come from bridge runs at five corners.
* The 0.69 V chains, whose stage 1 carries the largest load, keep the largest
* active stage 2 and the other chains a weak one, so that the chains track
* vdd_drv droop alike over the corners. The E6 chain's active device went
* from 2 to 2.4 um in the whole circuit, where the last window was 1.3 ps
* short at the fast corners and 1 ps long at the slow ones.
*
* Idle stage-2 widths are trimmed in the whole circuit at code 16 over all
* five corners (make chain-trim), and the comment beside each chain names the
* round that set it. The balun edges take about 100 ps from 20 to 80 % at
* typical, so each chain's delay depends on its own net's edge and on
* vdd_drv at the moment it fires. Widths trimmed against fast kit edges
* spread the windows by 21 to 23 % in the whole circuit.
xstart_e0   e0   ebs0          vdd_drv  vss  edge_driver  n_stage2=15.15   p_stage2=5.25    n_stage3=23.25   p_stage3=9.75    $ idle N, chain-trim F round 1
xstart_eb0  eb0  es0           vdd_drv  vss  edge_driver  n_stage2=0.5     p_stage2=0.5     n_stage3=0.5     p_stage3=1.5     $ minimum, NAND of a 0.22 V branch
xstart_e1   e1   ebs1          vdd_drv  vss  edge_driver  n_stage2=11.6    p_stage2=20      n_stage3=66.75   p_stage3=28.75   $ idle N, chain-trim G round 2
xstart_eb1  eb1  es1           vdd_drv  vss  edge_driver  n_stage2=8.75    p_stage2=25.95   n_stage3=10.75   p_stage3=39      $ idle P, chain-trim G round 3
xstart_e2   e2   ebs2          vdd_drv  vss  edge_driver  n_stage2=15.1    p_stage2=5.5     n_stage3=22.75   p_stage3=9.75    $ idle N, chain-trim F round 1
xstart_eb2  eb2  es2           vdd_drv  vss  edge_driver  n_stage2=6.5     p_stage2=24.05   n_stage3=8.25    p_stage3=29.25   $ idle P, chain-trim G round 3
xstart_e3   e3   ebs3          vdd_drv  vss  edge_driver  n_stage2=13.8    p_stage2=5.5     n_stage3=22.75   p_stage3=9.75    $ idle N, chain-trim F round 1
xstart_eb3  eb3  es3           vdd_drv  vss  edge_driver  n_stage2=6.5     p_stage2=21.45   n_stage3=8.25    p_stage3=29.25   $ idle P, chain-trim G round 2
xstart_e4   e4   ebs4          vdd_drv  vss  edge_driver  n_stage2=8.4     p_stage2=20      n_stage3=66.75   p_stage3=28.75   $ idle N, chain-trim G round 2
xstart_eb4  eb4  es4           vdd_drv  vss  edge_driver  n_stage2=8.75    p_stage2=18.6    n_stage3=10.75   p_stage3=39      $ idle P, chain-trim G round 2
xstart_e5   e5   ebs5          vdd_drv  vss  edge_driver  n_stage2=10.35   p_stage2=4       n_stage3=17.25   p_stage3=7.5     $ idle N, chain-trim F round 2
xstart_eb5  eb5  es5           vdd_drv  vss  edge_driver  n_stage2=0.5     p_stage2=0.5     n_stage3=0.5     p_stage3=1.5     $ minimum, NAND of a 0.22 V branch
xstart_e6   e6   ebs6          vdd_drv  vss  edge_driver  n_stage2=9.1     p_stage2=2.4     n_stage3=8       p_stage3=3.5     $ idle N, chain-trim G round 1
xstart_eb6  eb6  open_start6   vdd_drv  vss  edge_driver  n_stage2=1       p_stage2=2       n_stage3=2       p_stage3=4       $ minimum, open output

* ==== Stop chains =============================================================
* The chain of EB(n) stops the NOR of branch n and the chain of E(n) its
* NAND. Idle stage-2 widths set each EP stop one gate ramp, the 20-80 % rise
* of EP, after the next window opens, and each EPN rise with its EP fall.
* They are trimmed with the start chains in the whole circuit.
xstop_eb0   eb0  open_stop_eb0 vdd_drv  vss  edge_driver  n_stage2=1       p_stage2=2       n_stage3=2       p_stage3=4       $ minimum, open output
xstop_e0    e0   open_stop_e0  vdd_drv  vss  edge_driver  n_stage2=1       p_stage2=2       n_stage3=2       p_stage3=4       $ minimum, open output
xstop_eb1   eb1  ed1           vdd_drv  vss  edge_driver  n_stage2=6.75    p_stage2=32.35   n_stage3=10.5    p_stage3=37.5    $ idle P, chain-trim G round 3
xstop_e1    e1   ebd1          vdd_drv  vss  edge_driver  n_stage2=0.5     p_stage2=0.5     n_stage3=1.25    p_stage3=0.5     $ minimum, NAND of a 0.22 V branch
xstop_eb2   eb2  ed2           vdd_drv  vss  edge_driver  n_stage2=17.25   p_stage2=19.85   n_stage3=32.5    p_stage3=117.25  $ idle P, chain-trim G round 3
xstop_e2    e2   ebd2          vdd_drv  vss  edge_driver  n_stage2=18.25   p_stage2=17.75   n_stage3=66.5    p_stage3=28.5    $ idle N, chain-trim G round 2
xstop_eb3   eb3  ed3           vdd_drv  vss  edge_driver  n_stage2=8.75    p_stage2=26.65   n_stage3=14      p_stage3=50      $ idle P, chain-trim G round 3
xstop_e3    e3   ebd3          vdd_drv  vss  edge_driver  n_stage2=18.85   p_stage2=12.75   n_stage3=47.5    p_stage3=20.5    $ idle N, chain-trim G round 2
xstop_eb4   eb4  ed4           vdd_drv  vss  edge_driver  n_stage2=8.75    p_stage2=24.5    n_stage3=14      p_stage3=50      $ idle P, chain-trim G round 2
xstop_e4    e4   ebd4          vdd_drv  vss  edge_driver  n_stage2=18.15   p_stage2=12.75   n_stage3=47.5    p_stage3=20.5    $ idle N, chain-trim G round 2
xstop_eb5   eb5  ed5           vdd_drv  vss  edge_driver  n_stage2=17.25   p_stage2=12.45   n_stage3=32.5    p_stage3=117.25  $ idle P, chain-trim G round 2
xstop_e5    e5   ebd5          vdd_drv  vss  edge_driver  n_stage2=16.05   p_stage2=17.75   n_stage3=66.5    p_stage3=28.5    $ idle N, chain-trim G round 2
xstop_eb6   eb6  ed6           vdd_drv  vss  edge_driver  n_stage2=6.75    p_stage2=23.35   n_stage3=10.5    p_stage3=37.5    $ idle P, chain-trim G round 2
xstop_e6    e6   ebd6          vdd_drv  vss  edge_driver  n_stage2=0.5     p_stage2=0.5     n_stage3=1.25    p_stage3=0.5     $ minimum, NAND of a 0.22 V branch

* ==== Pulse gates =============================================================
* Finger counts of the NOR and NAND per rail value (bridge runs). The NORs
* of the 0.22 V and 1.0 V branches were cut by a quarter, which saved about 1 pJ
* at typical with no loss of Vpp at slow_cold. The seventh NOR only forms
* the gate edge of the short stage, and its NAND half is idle.
xgate1  es0  ebs0  ed1  ebd1  ep1  epn1  vdd_drv  vss  pulse_gate  ep_up=21 ep_down=31 epn_down=1 epn_up=1
xgate2  es1  ebs1  ed2  ebd2  ep2  epn2  vdd_drv  vss  pulse_gate  ep_up=83 ep_down=62 epn_down=74 epn_up=46
xgate3  es2  ebs2  ed3  ebd3  ep3  epn3  vdd_drv  vss  pulse_gate  ep_up=28 ep_down=41 epn_down=55 epn_up=32
xgate4  es3  ebs3  ed4  ebd4  ep4  epn4  vdd_drv  vss  pulse_gate  ep_up=28 ep_down=41 epn_down=55 epn_up=32
xgate5  es4  ebs4  ed5  ebd5  ep5  epn5  vdd_drv  vss  pulse_gate  ep_up=83 ep_down=62 epn_down=74 epn_up=46
xgate6  es5  ebs5  ed6  ebd6  ep6  epn6  vdd_drv  vss  pulse_gate  ep_up=21 ep_down=31 epn_down=1 epn_up=1
xgate7  vss  ebs6  vss  vdd_drv  es6  open_epn7  vdd_drv  vss  pulse_gate  ep_up=9  ep_down=10 epn_down=1 epn_up=1

* ==== Bridge ==================================================================
* The short stage holds both outputs at ground before the pulse (EB0 high)
* and after it (E6 high).
xbranch1  ep1  epn1  rail1  outp  outn  vss  bridge_branch_low
xbranch2  ep2  epn2  rail2  outn  outp  vss  bridge_branch_mid
xbranch3  ep3  epn3  rail3  outp  outn  vss  bridge_branch_high
xbranch4  ep4  epn4  rail4  outn  outp  vss  bridge_branch_high
xbranch5  ep5  epn5  rail5  outp  outn  vss  bridge_branch_mid
xbranch6  ep6  epn6  rail6  outn  outp  vss  bridge_branch_low
xshort    ebs0  es6  outp  outn  vss  bridge_short

* ==== Estimated wiring ========================================================
cw_ebs0   ebs0   vss  20f  $ estimate, driver to pulse gate
cw_es0    es0    vss  20f  $ estimate, driver to pulse gate
cw_ebs1   ebs1   vss  20f  $ estimate, driver to pulse gate
cw_es1    es1    vss  20f  $ estimate, driver to pulse gate
cw_ebs2   ebs2   vss  20f  $ estimate, driver to pulse gate
cw_es2    es2    vss  20f  $ estimate, driver to pulse gate
cw_ebs3   ebs3   vss  20f  $ estimate, driver to pulse gate
cw_es3    es3    vss  20f  $ estimate, driver to pulse gate
cw_ebs4   ebs4   vss  20f  $ estimate, driver to pulse gate
cw_es4    es4    vss  20f  $ estimate, driver to pulse gate
cw_ebs5   ebs5   vss  20f  $ estimate, driver to pulse gate
cw_es5    es5    vss  20f  $ estimate, driver to pulse gate
cw_ebs6   ebs6   vss  20f  $ estimate, driver to pulse gate
cw_es6    es6    vss  20f  $ estimate, gate to short stage
cw_ed1    ed1    vss  20f  $ estimate, driver to pulse gate
cw_ebd1   ebd1   vss  20f  $ estimate, driver to pulse gate
cw_ed2    ed2    vss  20f  $ estimate, driver to pulse gate
cw_ebd2   ebd2   vss  20f  $ estimate, driver to pulse gate
cw_ed3    ed3    vss  20f  $ estimate, driver to pulse gate
cw_ebd3   ebd3   vss  20f  $ estimate, driver to pulse gate
cw_ed4    ed4    vss  20f  $ estimate, driver to pulse gate
cw_ebd4   ebd4   vss  20f  $ estimate, driver to pulse gate
cw_ed5    ed5    vss  20f  $ estimate, driver to pulse gate
cw_ebd5   ebd5   vss  20f  $ estimate, driver to pulse gate
cw_ed6    ed6    vss  20f  $ estimate, driver to pulse gate
cw_ebd6   ebd6   vss  20f  $ estimate, driver to pulse gate
cw_ep1   ep1   vss  10f  $ estimate, pulse gate beside its switches
cw_epn1  epn1  vss  10f  $ estimate, pulse gate beside its switches
cw_ep2   ep2   vss  10f  $ estimate, pulse gate beside its switches
cw_epn2  epn2  vss  10f  $ estimate, pulse gate beside its switches
cw_ep3   ep3   vss  10f  $ estimate, pulse gate beside its switches
cw_epn3  epn3  vss  10f  $ estimate, pulse gate beside its switches
cw_ep4   ep4   vss  10f  $ estimate, pulse gate beside its switches
cw_epn4  epn4  vss  10f  $ estimate, pulse gate beside its switches
cw_ep5   ep5   vss  10f  $ estimate, pulse gate beside its switches
cw_epn5  epn5  vss  10f  $ estimate, pulse gate beside its switches
cw_ep6   ep6   vss  10f  $ estimate, pulse gate beside its switches
cw_epn6  epn6  vss  10f  $ estimate, pulse gate beside its switches
cw_outp   outp   vss  20f  $ estimate, bridge to pad
cw_outn   outn   vss  20f  $ estimate, bridge to pad

.ends output_stage

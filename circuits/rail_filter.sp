* ============================================================================
* circuits/rail_filter.sp    damping and decoupling of one magnitude rail
* ============================================================================

.subckt rail_filter vm rail vss

* ==== Damping ===============================================================
xr1  vm     rail   vss      rppd     w=20u  l=1.3u  b=0  $ about 20 ohm, Q 0.65 against 1 nH and 6 pF

* ==== Decoupling ============================================================
xc1  rail   vss             cap_cmim w=32u  l=32u        $ 1.5 fF/um2, four plates make 6.2 pF
xc2  rail   vss             cap_cmim w=32u  l=32u
xc3  rail   vss             cap_cmim w=32u  l=32u
xc4  rail   vss             cap_cmim w=32u  l=32u

.ends rail_filter

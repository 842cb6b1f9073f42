* ============================================================================
* circuits/rail_filter.sp    damping and decoupling of one magnitude rail
* ============================================================================

.subckt rail_filter vm rail vss

* ==== Damping ===============================================================
xr1  vm     rail   vss      rppd     w=20u  l=1.3u  b=0  $ about 20 ohm, Q 0.45 against 1 nH and 12.6 pF

* ==== Decoupling ============================================================
* A window draws up to about 1.4 pC from its rail, so 12.6 pF keeps the droop
* within 15 % at every corner.
xc1  rail   vss             cap_cmim w=41u  l=41u        $ 1.5 fF/um2, five plates make 12.6 pF; four drooped the 0.69 V rails 17.6 % at fast_hot
xc2  rail   vss             cap_cmim w=41u  l=41u
xc3  rail   vss             cap_cmim w=41u  l=41u
xc4  rail   vss             cap_cmim w=41u  l=41u
xc5  rail   vss             cap_cmim w=41u  l=41u

.ends rail_filter

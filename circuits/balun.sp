* ============================================================================
* circuits/balun.sp    rail pair to matched edge and complement
* ============================================================================
*
* e rises and eb falls on every forward edge, because the delay cells keep
* ra falling and rb rising.

.subckt balun ra rb e eb vdd vss

* ==== Input inverters ========================================================
xna    e     ra    vss   vss  sg13_lv_nmos  w=1u    l=0.13u  ng=1  $ a third of the cell stage, so the rail load stays small
xpa    e     ra    vdd   vdd  sg13_lv_pmos  w=1.5u  l=0.13u  ng=1  $ 1.5 times the NMOS (inverter_typical)
xnb    eb    rb    vss   vss  sg13_lv_nmos  w=1u    l=0.13u  ng=1  $ same as xna
xpb    eb    rb    vdd   vdd  sg13_lv_pmos  w=1.5u  l=0.13u  ng=1  $ same as xpa

* ==== Keepers ================================================================
xkna   e     eb    vss   vss  sg13_lv_nmos  w=0.5u  l=0.13u  ng=1  $ half the input stage, holds e and eb within a few ps
xkpa   e     eb    vdd   vdd  sg13_lv_pmos  w=0.75u l=0.13u  ng=1  $ ratio as the input stage
xknb   eb    e     vss   vss  sg13_lv_nmos  w=0.5u  l=0.13u  ng=1  $ same as xkna
xkpb   eb    e     vdd   vdd  sg13_lv_pmos  w=0.75u l=0.13u  ng=1  $ same as xkpa

.ends balun

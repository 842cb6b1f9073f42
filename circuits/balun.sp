* ============================================================================
* circuits/balun.sp    rail pair to matched edge and complement
* ============================================================================
*
* e rises and eb falls on every forward edge, because the delay cells keep
* ra falling and rb rising. Each output is passed from one rail by a device
* gated by the other, so it turns on when the rails have crossed by one
* threshold and a skew of either rail moves the edge by half as much. Pulled
* up from one rail alone, e showed the skew that the keepers leave in each
* cell, and tau alternated between 40 and 67 ps at slow_hot code 0.
*
* The timing devices are the only ones that need matching, so they are the
* only ones split.

.subckt balun ra rb e eb vdd vss

* ==== Forward edge ===========================================================
xpe1   e     ra    rb    vdd  sg13_lv_pmos  w=1.5u  l=0.13u  ng=1  $ with xpe2, 2 x 2 um slowed slow_hot code 0 by 0.5 ps (line sweep)
xpe2   e     ra    rb    vdd  sg13_lv_pmos  w=1.5u  l=0.13u  ng=1  $ drawn apart from xpe1, halves the length-error variance
xneb1  eb    rb    ra    vss  sg13_lv_nmos  w=0.75u l=0.13u  ng=1  $ half xpe1, as the cell's P/N
xneb2  eb    rb    ra    vss  sg13_lv_nmos  w=0.75u l=0.13u  ng=1  $ drawn apart from xneb1

* ==== Return =================================================================
xne    e     ra    vss   vss  sg13_lv_nmos  w=0.5u  l=0.13u  ng=1  $ off once ra is below threshold, before xpe1 turns on
xpeb   eb    rb    vdd   vdd  sg13_lv_pmos  w=1u    l=0.13u  ng=1  $ mirror of xne

.ends balun

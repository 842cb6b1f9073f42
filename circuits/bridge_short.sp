* ============================================================================
* circuits/bridge_short.sp    output clamp to ground outside the pulse
* ============================================================================

.subckt bridge_short e0b e6 outp outn vss

* ==== Clamp of outp =========================================================
xnpa outp   e0b    vss    vss      sg13_lv_nmos w=15u  l=0.13u ng=2  $ 0.7 kohm um at 0 V (switch_typical), 47 ohm holds reset kicks near 2 % of the peak
xnpb outp   e6     vss    vss      sg13_lv_nmos w=15u  l=0.13u ng=2  $ as xnpa

* ==== Clamp of outn =========================================================
xnna outn   e0b    vss    vss      sg13_lv_nmos w=15u  l=0.13u ng=2  $ as xnpa
xnnb outn   e6     vss    vss      sg13_lv_nmos w=15u  l=0.13u ng=2  $ as xnpa

.ends bridge_short

* ============================================================================
* circuits/trim_dac.sp    resistor-string trim DAC for the delay-cell switches
* ============================================================================

.subckt trim_dac code0 code1 code2 code3 code4 vw vwp vdd vss

* ==== Sizes =================================================================
.param wswitch = 6u   $ 118 kohm um at 0.55 V (switch_slow_cold), five in series 98 kohm
.param ldec    = 45u  $ 3.0 pF cap_cmim, a full-scale step settles in 1.3 us at slow_cold

* ==== String, vss end first, from korlith/dac_taps.py =======================
* The string is symmetric, so tap pNN sits at the mirror image of wNN and
* vwp = vdd - vw holds at every code. Move taps by editing the vw fractions
* given to korlith/dac_taps.py (make taps) and rewriting this table, never by hand.
*name     plus   minus  bulk  model w       l
xr00a     vss    p31    vss   rppd  w=0.5u  l=26.42u
xr01a     p31    p30    vss   rppd  w=0.5u  l=17.28u
xr02a     p30    p29    vss   rppd  w=0.5u  l=15.65u
xr03a     p29    p28    vss   rppd  w=0.5u  l=15.62u
xr04a     p28    p27    vss   rppd  w=0.5u  l=15.37u
xr05a     p27    p26    vss   rppd  w=0.5u  l=14.27u
xr06a     p26    p25    vss   rppd  w=0.5u  l=14.27u
xr07a     p25    p24    vss   rppd  w=0.5u  l=14.14u
xr08a     p24    p23    vss   rppd  w=0.5u  l=13.31u
xr09a     p23    p22    vss   rppd  w=0.5u  l=13.31u
xr10a     p22    p21    vss   rppd  w=0.5u  l=13.31u
xr11a     p21    p20    vss   rppd  w=0.5u  l=12.99u
xr12a     p20    p19    vss   rppd  w=0.5u  l=12.93u
xr13a     p19    p18    vss   rppd  w=0.5u  l=12.93u
xr14a     p18    p17    vss   rppd  w=0.5u  l=13.16u
xr15a     p17    p16    vss   rppd  w=0.5u  l=13.41u
xr16a     p16    p15    vss   rppd  w=0.5u  l=13.41u
xr17a     p15    p14    vss   rppd  w=0.5u  l=13.84u
xr18a     p14    p13    vss   rppd  w=0.5u  l=14.84u
xr19a     p13    w00    vss   rppd  w=0.5u  l=7.70u
xr20a     w00    p12    vss   rppd  w=0.5u  l=6.86u
xr21a     p12    p11    vss   rppd  w=0.5u  l=15.57u
xr22a     p11    p10    vss   rppd  w=0.5u  l=16.84u
xr23a     p10    w01    vss   rppd  w=0.5u  l=10.80u
xr24a     w01    p09    vss   rppd  w=0.5u  l=5.77u
xr25a     p09    p08    vss   rppd  w=0.5u  l=18.45u
xr26a     p08    w02    vss   rppd  w=0.5u  l=10.85u
xr27a     w02    p07    vss   rppd  w=0.5u  l=7.72u
xr28a     p07    p06    vss   rppd  w=0.5u  l=19.79u
xr29a     p06    w03    vss   rppd  w=0.5u  l=1.71u
xr30a     w03    p05    vss   rppd  w=0.5u  l=19.28u
xr31a     p05    w04    vss   rppd  w=0.5u  l=5.98u
xr32a     w04    p04    vss   rppd  w=0.5u  l=16.39u
xr33a     p04    w05    vss   rppd  w=0.5u  l=5.98u
xr34a     w05    p03    vss   rppd  w=0.5u  l=19.28u
xr35a     p03    w06    vss   rppd  w=0.5u  l=1.71u
xr36a     w06    w07    vss   rppd  w=0.5u  l=19.79u
xr37a     w07    p02    vss   rppd  w=0.5u  l=7.72u
xr38a     p02    w08    vss   rppd  w=0.5u  l=10.85u
xr39a     w08    w09    vss   rppd  w=0.5u  l=18.45u
xr40a     w09    p01    vss   rppd  w=0.5u  l=5.77u
xr41a     p01    w10    vss   rppd  w=0.5u  l=10.80u
xr42a     w10    w11    vss   rppd  w=0.5u  l=16.84u
xr43a     w11    w12    vss   rppd  w=0.5u  l=15.57u
xr44a     w12    p00    vss   rppd  w=0.5u  l=6.86u
xr45a     p00    w13    vss   rppd  w=0.5u  l=7.70u
xr46a     w13    w14    vss   rppd  w=0.5u  l=14.84u
xr47a     w14    w15    vss   rppd  w=0.5u  l=13.84u
xr48a     w15    w16    vss   rppd  w=0.5u  l=13.41u
xr49a     w16    w17    vss   rppd  w=0.5u  l=13.41u
xr50a     w17    w18    vss   rppd  w=0.5u  l=13.16u
xr51a     w18    w19    vss   rppd  w=0.5u  l=12.93u
xr52a     w19    w20    vss   rppd  w=0.5u  l=12.93u
xr53a     w20    w21    vss   rppd  w=0.5u  l=12.99u
xr54a     w21    w22    vss   rppd  w=0.5u  l=13.31u
xr55a     w22    w23    vss   rppd  w=0.5u  l=13.31u
xr56a     w23    w24    vss   rppd  w=0.5u  l=13.31u
xr57a     w24    w25    vss   rppd  w=0.5u  l=14.14u
xr58a     w25    w26    vss   rppd  w=0.5u  l=14.27u
xr59a     w26    w27    vss   rppd  w=0.5u  l=14.27u
xr60a     w27    w28    vss   rppd  w=0.5u  l=15.37u
xr61a     w28    w29    vss   rppd  w=0.5u  l=15.62u
xr62a     w29    w30    vss   rppd  w=0.5u  l=15.65u
xr63a     w30    w31    vss   rppd  w=0.5u  l=17.28u
xr64a     w31    vdd    vss   rppd  w=0.5u  l=26.42u

* ==== Code complements ======================================================
xinv0n  code0_b  code0  vss  vss  sg13_lv_nmos  w=0.5u   l=0.13u  $ static, 0.6 nA off at fast_hot (gmid_fast_hot)
xinv0p  code0_b  code0  vdd  vdd  sg13_lv_pmos  w=0.75u  l=0.13u  $ static, 1.9 nA off at fast_hot (gmid_fast_hot)
xinv1n  code1_b  code1  vss  vss  sg13_lv_nmos  w=0.5u   l=0.13u  $ static, 0.6 nA off at fast_hot (gmid_fast_hot)
xinv1p  code1_b  code1  vdd  vdd  sg13_lv_pmos  w=0.75u  l=0.13u  $ static, 1.9 nA off at fast_hot (gmid_fast_hot)
xinv2n  code2_b  code2  vss  vss  sg13_lv_nmos  w=0.5u   l=0.13u  $ static, 0.6 nA off at fast_hot (gmid_fast_hot)
xinv2p  code2_b  code2  vdd  vdd  sg13_lv_pmos  w=0.75u  l=0.13u  $ static, 1.9 nA off at fast_hot (gmid_fast_hot)
xinv3n  code3_b  code3  vss  vss  sg13_lv_nmos  w=0.5u   l=0.13u  $ static, 0.6 nA off at fast_hot (gmid_fast_hot)
xinv3p  code3_b  code3  vdd  vdd  sg13_lv_pmos  w=0.75u  l=0.13u  $ static, 1.9 nA off at fast_hot (gmid_fast_hot)
xinv4n  code4_b  code4  vss  vss  sg13_lv_nmos  w=0.5u   l=0.13u  $ static, 0.6 nA off at fast_hot (gmid_fast_hot)
xinv4p  code4_b  code4  vdd  vdd  sg13_lv_pmos  w=0.75u  l=0.13u  $ static, 1.9 nA off at fast_hot (gmid_fast_hot)

* ==== vw tree, code 0 at the lowest tap =====================================
* code0 level
xw000n0  w00   code0_b  wa00  vss  sg13_lv_nmos  w={wswitch}  l=0.13u
xw000p0  w00   code0    wa00  vdd  sg13_lv_pmos  w={wswitch}  l=0.13u
xw000n1  w01   code0    wa00  vss  sg13_lv_nmos  w={wswitch}  l=0.13u
xw000p1  w01   code0_b  wa00  vdd  sg13_lv_pmos  w={wswitch}  l=0.13u
xw001n0  w02   code0_b  wa01  vss  sg13_lv_nmos  w={wswitch}  l=0.13u
xw001p0  w02   code0    wa01  vdd  sg13_lv_pmos  w={wswitch}  l=0.13u
xw001n1  w03   code0    wa01  vss  sg13_lv_nmos  w={wswitch}  l=0.13u
xw001p1  w03   code0_b  wa01  vdd  sg13_lv_pmos  w={wswitch}  l=0.13u
xw002n0  w04   code0_b  wa02  vss  sg13_lv_nmos  w={wswitch}  l=0.13u
xw002p0  w04   code0    wa02  vdd  sg13_lv_pmos  w={wswitch}  l=0.13u
xw002n1  w05   code0    wa02  vss  sg13_lv_nmos  w={wswitch}  l=0.13u
xw002p1  w05   code0_b  wa02  vdd  sg13_lv_pmos  w={wswitch}  l=0.13u
xw003n0  w06   code0_b  wa03  vss  sg13_lv_nmos  w={wswitch}  l=0.13u
xw003p0  w06   code0    wa03  vdd  sg13_lv_pmos  w={wswitch}  l=0.13u
xw003n1  w07   code0    wa03  vss  sg13_lv_nmos  w={wswitch}  l=0.13u
xw003p1  w07   code0_b  wa03  vdd  sg13_lv_pmos  w={wswitch}  l=0.13u
xw004n0  w08   code0_b  wa04  vss  sg13_lv_nmos  w={wswitch}  l=0.13u
xw004p0  w08   code0    wa04  vdd  sg13_lv_pmos  w={wswitch}  l=0.13u
xw004n1  w09   code0    wa04  vss  sg13_lv_nmos  w={wswitch}  l=0.13u
xw004p1  w09   code0_b  wa04  vdd  sg13_lv_pmos  w={wswitch}  l=0.13u
xw005n0  w10   code0_b  wa05  vss  sg13_lv_nmos  w={wswitch}  l=0.13u
xw005p0  w10   code0    wa05  vdd  sg13_lv_pmos  w={wswitch}  l=0.13u
xw005n1  w11   code0    wa05  vss  sg13_lv_nmos  w={wswitch}  l=0.13u
xw005p1  w11   code0_b  wa05  vdd  sg13_lv_pmos  w={wswitch}  l=0.13u
xw006n0  w12   code0_b  wa06  vss  sg13_lv_nmos  w={wswitch}  l=0.13u
xw006p0  w12   code0    wa06  vdd  sg13_lv_pmos  w={wswitch}  l=0.13u
xw006n1  w13   code0    wa06  vss  sg13_lv_nmos  w={wswitch}  l=0.13u
xw006p1  w13   code0_b  wa06  vdd  sg13_lv_pmos  w={wswitch}  l=0.13u
xw007n0  w14   code0_b  wa07  vss  sg13_lv_nmos  w={wswitch}  l=0.13u
xw007p0  w14   code0    wa07  vdd  sg13_lv_pmos  w={wswitch}  l=0.13u
xw007n1  w15   code0    wa07  vss  sg13_lv_nmos  w={wswitch}  l=0.13u
xw007p1  w15   code0_b  wa07  vdd  sg13_lv_pmos  w={wswitch}  l=0.13u
xw008n0  w16   code0_b  wa08  vss  sg13_lv_nmos  w={wswitch}  l=0.13u
xw008p0  w16   code0    wa08  vdd  sg13_lv_pmos  w={wswitch}  l=0.13u
xw008n1  w17   code0    wa08  vss  sg13_lv_nmos  w={wswitch}  l=0.13u
xw008p1  w17   code0_b  wa08  vdd  sg13_lv_pmos  w={wswitch}  l=0.13u
xw009n0  w18   code0_b  wa09  vss  sg13_lv_nmos  w={wswitch}  l=0.13u
xw009p0  w18   code0    wa09  vdd  sg13_lv_pmos  w={wswitch}  l=0.13u
xw009n1  w19   code0    wa09  vss  sg13_lv_nmos  w={wswitch}  l=0.13u
xw009p1  w19   code0_b  wa09  vdd  sg13_lv_pmos  w={wswitch}  l=0.13u
xw010n0  w20   code0_b  wa10  vss  sg13_lv_nmos  w={wswitch}  l=0.13u
xw010p0  w20   code0    wa10  vdd  sg13_lv_pmos  w={wswitch}  l=0.13u
xw010n1  w21   code0    wa10  vss  sg13_lv_nmos  w={wswitch}  l=0.13u
xw010p1  w21   code0_b  wa10  vdd  sg13_lv_pmos  w={wswitch}  l=0.13u
xw011n0  w22   code0_b  wa11  vss  sg13_lv_nmos  w={wswitch}  l=0.13u
xw011p0  w22   code0    wa11  vdd  sg13_lv_pmos  w={wswitch}  l=0.13u
xw011n1  w23   code0    wa11  vss  sg13_lv_nmos  w={wswitch}  l=0.13u
xw011p1  w23   code0_b  wa11  vdd  sg13_lv_pmos  w={wswitch}  l=0.13u
xw012n0  w24   code0_b  wa12  vss  sg13_lv_nmos  w={wswitch}  l=0.13u
xw012p0  w24   code0    wa12  vdd  sg13_lv_pmos  w={wswitch}  l=0.13u
xw012n1  w25   code0    wa12  vss  sg13_lv_nmos  w={wswitch}  l=0.13u
xw012p1  w25   code0_b  wa12  vdd  sg13_lv_pmos  w={wswitch}  l=0.13u
xw013n0  w26   code0_b  wa13  vss  sg13_lv_nmos  w={wswitch}  l=0.13u
xw013p0  w26   code0    wa13  vdd  sg13_lv_pmos  w={wswitch}  l=0.13u
xw013n1  w27   code0    wa13  vss  sg13_lv_nmos  w={wswitch}  l=0.13u
xw013p1  w27   code0_b  wa13  vdd  sg13_lv_pmos  w={wswitch}  l=0.13u
xw014n0  w28   code0_b  wa14  vss  sg13_lv_nmos  w={wswitch}  l=0.13u
xw014p0  w28   code0    wa14  vdd  sg13_lv_pmos  w={wswitch}  l=0.13u
xw014n1  w29   code0    wa14  vss  sg13_lv_nmos  w={wswitch}  l=0.13u
xw014p1  w29   code0_b  wa14  vdd  sg13_lv_pmos  w={wswitch}  l=0.13u
xw015n0  w30   code0_b  wa15  vss  sg13_lv_nmos  w={wswitch}  l=0.13u
xw015p0  w30   code0    wa15  vdd  sg13_lv_pmos  w={wswitch}  l=0.13u
xw015n1  w31   code0    wa15  vss  sg13_lv_nmos  w={wswitch}  l=0.13u
xw015p1  w31   code0_b  wa15  vdd  sg13_lv_pmos  w={wswitch}  l=0.13u

* code1 level
xw100n0  wa00  code1_b  wb00  vss  sg13_lv_nmos  w={wswitch}  l=0.13u
xw100p0  wa00  code1    wb00  vdd  sg13_lv_pmos  w={wswitch}  l=0.13u
xw100n1  wa01  code1    wb00  vss  sg13_lv_nmos  w={wswitch}  l=0.13u
xw100p1  wa01  code1_b  wb00  vdd  sg13_lv_pmos  w={wswitch}  l=0.13u
xw101n0  wa02  code1_b  wb01  vss  sg13_lv_nmos  w={wswitch}  l=0.13u
xw101p0  wa02  code1    wb01  vdd  sg13_lv_pmos  w={wswitch}  l=0.13u
xw101n1  wa03  code1    wb01  vss  sg13_lv_nmos  w={wswitch}  l=0.13u
xw101p1  wa03  code1_b  wb01  vdd  sg13_lv_pmos  w={wswitch}  l=0.13u
xw102n0  wa04  code1_b  wb02  vss  sg13_lv_nmos  w={wswitch}  l=0.13u
xw102p0  wa04  code1    wb02  vdd  sg13_lv_pmos  w={wswitch}  l=0.13u
xw102n1  wa05  code1    wb02  vss  sg13_lv_nmos  w={wswitch}  l=0.13u
xw102p1  wa05  code1_b  wb02  vdd  sg13_lv_pmos  w={wswitch}  l=0.13u
xw103n0  wa06  code1_b  wb03  vss  sg13_lv_nmos  w={wswitch}  l=0.13u
xw103p0  wa06  code1    wb03  vdd  sg13_lv_pmos  w={wswitch}  l=0.13u
xw103n1  wa07  code1    wb03  vss  sg13_lv_nmos  w={wswitch}  l=0.13u
xw103p1  wa07  code1_b  wb03  vdd  sg13_lv_pmos  w={wswitch}  l=0.13u
xw104n0  wa08  code1_b  wb04  vss  sg13_lv_nmos  w={wswitch}  l=0.13u
xw104p0  wa08  code1    wb04  vdd  sg13_lv_pmos  w={wswitch}  l=0.13u
xw104n1  wa09  code1    wb04  vss  sg13_lv_nmos  w={wswitch}  l=0.13u
xw104p1  wa09  code1_b  wb04  vdd  sg13_lv_pmos  w={wswitch}  l=0.13u
xw105n0  wa10  code1_b  wb05  vss  sg13_lv_nmos  w={wswitch}  l=0.13u
xw105p0  wa10  code1    wb05  vdd  sg13_lv_pmos  w={wswitch}  l=0.13u
xw105n1  wa11  code1    wb05  vss  sg13_lv_nmos  w={wswitch}  l=0.13u
xw105p1  wa11  code1_b  wb05  vdd  sg13_lv_pmos  w={wswitch}  l=0.13u
xw106n0  wa12  code1_b  wb06  vss  sg13_lv_nmos  w={wswitch}  l=0.13u
xw106p0  wa12  code1    wb06  vdd  sg13_lv_pmos  w={wswitch}  l=0.13u
xw106n1  wa13  code1    wb06  vss  sg13_lv_nmos  w={wswitch}  l=0.13u
xw106p1  wa13  code1_b  wb06  vdd  sg13_lv_pmos  w={wswitch}  l=0.13u
xw107n0  wa14  code1_b  wb07  vss  sg13_lv_nmos  w={wswitch}  l=0.13u
xw107p0  wa14  code1    wb07  vdd  sg13_lv_pmos  w={wswitch}  l=0.13u
xw107n1  wa15  code1    wb07  vss  sg13_lv_nmos  w={wswitch}  l=0.13u
xw107p1  wa15  code1_b  wb07  vdd  sg13_lv_pmos  w={wswitch}  l=0.13u

* code2 level
xw200n0  wb00  code2_b  wc00  vss  sg13_lv_nmos  w={wswitch}  l=0.13u
xw200p0  wb00  code2    wc00  vdd  sg13_lv_pmos  w={wswitch}  l=0.13u
xw200n1  wb01  code2    wc00  vss  sg13_lv_nmos  w={wswitch}  l=0.13u
xw200p1  wb01  code2_b  wc00  vdd  sg13_lv_pmos  w={wswitch}  l=0.13u
xw201n0  wb02  code2_b  wc01  vss  sg13_lv_nmos  w={wswitch}  l=0.13u
xw201p0  wb02  code2    wc01  vdd  sg13_lv_pmos  w={wswitch}  l=0.13u
xw201n1  wb03  code2    wc01  vss  sg13_lv_nmos  w={wswitch}  l=0.13u
xw201p1  wb03  code2_b  wc01  vdd  sg13_lv_pmos  w={wswitch}  l=0.13u
xw202n0  wb04  code2_b  wc02  vss  sg13_lv_nmos  w={wswitch}  l=0.13u
xw202p0  wb04  code2    wc02  vdd  sg13_lv_pmos  w={wswitch}  l=0.13u
xw202n1  wb05  code2    wc02  vss  sg13_lv_nmos  w={wswitch}  l=0.13u
xw202p1  wb05  code2_b  wc02  vdd  sg13_lv_pmos  w={wswitch}  l=0.13u
xw203n0  wb06  code2_b  wc03  vss  sg13_lv_nmos  w={wswitch}  l=0.13u
xw203p0  wb06  code2    wc03  vdd  sg13_lv_pmos  w={wswitch}  l=0.13u
xw203n1  wb07  code2    wc03  vss  sg13_lv_nmos  w={wswitch}  l=0.13u
xw203p1  wb07  code2_b  wc03  vdd  sg13_lv_pmos  w={wswitch}  l=0.13u

* code3 level
xw300n0  wc00  code3_b  wd00  vss  sg13_lv_nmos  w={wswitch}  l=0.13u
xw300p0  wc00  code3    wd00  vdd  sg13_lv_pmos  w={wswitch}  l=0.13u
xw300n1  wc01  code3    wd00  vss  sg13_lv_nmos  w={wswitch}  l=0.13u
xw300p1  wc01  code3_b  wd00  vdd  sg13_lv_pmos  w={wswitch}  l=0.13u
xw301n0  wc02  code3_b  wd01  vss  sg13_lv_nmos  w={wswitch}  l=0.13u
xw301p0  wc02  code3    wd01  vdd  sg13_lv_pmos  w={wswitch}  l=0.13u
xw301n1  wc03  code3    wd01  vss  sg13_lv_nmos  w={wswitch}  l=0.13u
xw301p1  wc03  code3_b  wd01  vdd  sg13_lv_pmos  w={wswitch}  l=0.13u

* code4 level
xw400n0  wd00  code4_b  vw    vss  sg13_lv_nmos  w={wswitch}  l=0.13u
xw400p0  wd00  code4    vw    vdd  sg13_lv_pmos  w={wswitch}  l=0.13u
xw400n1  wd01  code4    vw    vss  sg13_lv_nmos  w={wswitch}  l=0.13u
xw400p1  wd01  code4_b  vw    vdd  sg13_lv_pmos  w={wswitch}  l=0.13u

* ==== vwp tree, code 0 at the highest tap ===================================
* code0 level
xp000n0  p00   code0_b  pa00  vss  sg13_lv_nmos  w={wswitch}  l=0.13u
xp000p0  p00   code0    pa00  vdd  sg13_lv_pmos  w={wswitch}  l=0.13u
xp000n1  p01   code0    pa00  vss  sg13_lv_nmos  w={wswitch}  l=0.13u
xp000p1  p01   code0_b  pa00  vdd  sg13_lv_pmos  w={wswitch}  l=0.13u
xp001n0  p02   code0_b  pa01  vss  sg13_lv_nmos  w={wswitch}  l=0.13u
xp001p0  p02   code0    pa01  vdd  sg13_lv_pmos  w={wswitch}  l=0.13u
xp001n1  p03   code0    pa01  vss  sg13_lv_nmos  w={wswitch}  l=0.13u
xp001p1  p03   code0_b  pa01  vdd  sg13_lv_pmos  w={wswitch}  l=0.13u
xp002n0  p04   code0_b  pa02  vss  sg13_lv_nmos  w={wswitch}  l=0.13u
xp002p0  p04   code0    pa02  vdd  sg13_lv_pmos  w={wswitch}  l=0.13u
xp002n1  p05   code0    pa02  vss  sg13_lv_nmos  w={wswitch}  l=0.13u
xp002p1  p05   code0_b  pa02  vdd  sg13_lv_pmos  w={wswitch}  l=0.13u
xp003n0  p06   code0_b  pa03  vss  sg13_lv_nmos  w={wswitch}  l=0.13u
xp003p0  p06   code0    pa03  vdd  sg13_lv_pmos  w={wswitch}  l=0.13u
xp003n1  p07   code0    pa03  vss  sg13_lv_nmos  w={wswitch}  l=0.13u
xp003p1  p07   code0_b  pa03  vdd  sg13_lv_pmos  w={wswitch}  l=0.13u
xp004n0  p08   code0_b  pa04  vss  sg13_lv_nmos  w={wswitch}  l=0.13u
xp004p0  p08   code0    pa04  vdd  sg13_lv_pmos  w={wswitch}  l=0.13u
xp004n1  p09   code0    pa04  vss  sg13_lv_nmos  w={wswitch}  l=0.13u
xp004p1  p09   code0_b  pa04  vdd  sg13_lv_pmos  w={wswitch}  l=0.13u
xp005n0  p10   code0_b  pa05  vss  sg13_lv_nmos  w={wswitch}  l=0.13u
xp005p0  p10   code0    pa05  vdd  sg13_lv_pmos  w={wswitch}  l=0.13u
xp005n1  p11   code0    pa05  vss  sg13_lv_nmos  w={wswitch}  l=0.13u
xp005p1  p11   code0_b  pa05  vdd  sg13_lv_pmos  w={wswitch}  l=0.13u
xp006n0  p12   code0_b  pa06  vss  sg13_lv_nmos  w={wswitch}  l=0.13u
xp006p0  p12   code0    pa06  vdd  sg13_lv_pmos  w={wswitch}  l=0.13u
xp006n1  p13   code0    pa06  vss  sg13_lv_nmos  w={wswitch}  l=0.13u
xp006p1  p13   code0_b  pa06  vdd  sg13_lv_pmos  w={wswitch}  l=0.13u
xp007n0  p14   code0_b  pa07  vss  sg13_lv_nmos  w={wswitch}  l=0.13u
xp007p0  p14   code0    pa07  vdd  sg13_lv_pmos  w={wswitch}  l=0.13u
xp007n1  p15   code0    pa07  vss  sg13_lv_nmos  w={wswitch}  l=0.13u
xp007p1  p15   code0_b  pa07  vdd  sg13_lv_pmos  w={wswitch}  l=0.13u
xp008n0  p16   code0_b  pa08  vss  sg13_lv_nmos  w={wswitch}  l=0.13u
xp008p0  p16   code0    pa08  vdd  sg13_lv_pmos  w={wswitch}  l=0.13u
xp008n1  p17   code0    pa08  vss  sg13_lv_nmos  w={wswitch}  l=0.13u
xp008p1  p17   code0_b  pa08  vdd  sg13_lv_pmos  w={wswitch}  l=0.13u
xp009n0  p18   code0_b  pa09  vss  sg13_lv_nmos  w={wswitch}  l=0.13u
xp009p0  p18   code0    pa09  vdd  sg13_lv_pmos  w={wswitch}  l=0.13u
xp009n1  p19   code0    pa09  vss  sg13_lv_nmos  w={wswitch}  l=0.13u
xp009p1  p19   code0_b  pa09  vdd  sg13_lv_pmos  w={wswitch}  l=0.13u
xp010n0  p20   code0_b  pa10  vss  sg13_lv_nmos  w={wswitch}  l=0.13u
xp010p0  p20   code0    pa10  vdd  sg13_lv_pmos  w={wswitch}  l=0.13u
xp010n1  p21   code0    pa10  vss  sg13_lv_nmos  w={wswitch}  l=0.13u
xp010p1  p21   code0_b  pa10  vdd  sg13_lv_pmos  w={wswitch}  l=0.13u
xp011n0  p22   code0_b  pa11  vss  sg13_lv_nmos  w={wswitch}  l=0.13u
xp011p0  p22   code0    pa11  vdd  sg13_lv_pmos  w={wswitch}  l=0.13u
xp011n1  p23   code0    pa11  vss  sg13_lv_nmos  w={wswitch}  l=0.13u
xp011p1  p23   code0_b  pa11  vdd  sg13_lv_pmos  w={wswitch}  l=0.13u
xp012n0  p24   code0_b  pa12  vss  sg13_lv_nmos  w={wswitch}  l=0.13u
xp012p0  p24   code0    pa12  vdd  sg13_lv_pmos  w={wswitch}  l=0.13u
xp012n1  p25   code0    pa12  vss  sg13_lv_nmos  w={wswitch}  l=0.13u
xp012p1  p25   code0_b  pa12  vdd  sg13_lv_pmos  w={wswitch}  l=0.13u
xp013n0  p26   code0_b  pa13  vss  sg13_lv_nmos  w={wswitch}  l=0.13u
xp013p0  p26   code0    pa13  vdd  sg13_lv_pmos  w={wswitch}  l=0.13u
xp013n1  p27   code0    pa13  vss  sg13_lv_nmos  w={wswitch}  l=0.13u
xp013p1  p27   code0_b  pa13  vdd  sg13_lv_pmos  w={wswitch}  l=0.13u
xp014n0  p28   code0_b  pa14  vss  sg13_lv_nmos  w={wswitch}  l=0.13u
xp014p0  p28   code0    pa14  vdd  sg13_lv_pmos  w={wswitch}  l=0.13u
xp014n1  p29   code0    pa14  vss  sg13_lv_nmos  w={wswitch}  l=0.13u
xp014p1  p29   code0_b  pa14  vdd  sg13_lv_pmos  w={wswitch}  l=0.13u
xp015n0  p30   code0_b  pa15  vss  sg13_lv_nmos  w={wswitch}  l=0.13u
xp015p0  p30   code0    pa15  vdd  sg13_lv_pmos  w={wswitch}  l=0.13u
xp015n1  p31   code0    pa15  vss  sg13_lv_nmos  w={wswitch}  l=0.13u
xp015p1  p31   code0_b  pa15  vdd  sg13_lv_pmos  w={wswitch}  l=0.13u

* code1 level
xp100n0  pa00  code1_b  pb00  vss  sg13_lv_nmos  w={wswitch}  l=0.13u
xp100p0  pa00  code1    pb00  vdd  sg13_lv_pmos  w={wswitch}  l=0.13u
xp100n1  pa01  code1    pb00  vss  sg13_lv_nmos  w={wswitch}  l=0.13u
xp100p1  pa01  code1_b  pb00  vdd  sg13_lv_pmos  w={wswitch}  l=0.13u
xp101n0  pa02  code1_b  pb01  vss  sg13_lv_nmos  w={wswitch}  l=0.13u
xp101p0  pa02  code1    pb01  vdd  sg13_lv_pmos  w={wswitch}  l=0.13u
xp101n1  pa03  code1    pb01  vss  sg13_lv_nmos  w={wswitch}  l=0.13u
xp101p1  pa03  code1_b  pb01  vdd  sg13_lv_pmos  w={wswitch}  l=0.13u
xp102n0  pa04  code1_b  pb02  vss  sg13_lv_nmos  w={wswitch}  l=0.13u
xp102p0  pa04  code1    pb02  vdd  sg13_lv_pmos  w={wswitch}  l=0.13u
xp102n1  pa05  code1    pb02  vss  sg13_lv_nmos  w={wswitch}  l=0.13u
xp102p1  pa05  code1_b  pb02  vdd  sg13_lv_pmos  w={wswitch}  l=0.13u
xp103n0  pa06  code1_b  pb03  vss  sg13_lv_nmos  w={wswitch}  l=0.13u
xp103p0  pa06  code1    pb03  vdd  sg13_lv_pmos  w={wswitch}  l=0.13u
xp103n1  pa07  code1    pb03  vss  sg13_lv_nmos  w={wswitch}  l=0.13u
xp103p1  pa07  code1_b  pb03  vdd  sg13_lv_pmos  w={wswitch}  l=0.13u
xp104n0  pa08  code1_b  pb04  vss  sg13_lv_nmos  w={wswitch}  l=0.13u
xp104p0  pa08  code1    pb04  vdd  sg13_lv_pmos  w={wswitch}  l=0.13u
xp104n1  pa09  code1    pb04  vss  sg13_lv_nmos  w={wswitch}  l=0.13u
xp104p1  pa09  code1_b  pb04  vdd  sg13_lv_pmos  w={wswitch}  l=0.13u
xp105n0  pa10  code1_b  pb05  vss  sg13_lv_nmos  w={wswitch}  l=0.13u
xp105p0  pa10  code1    pb05  vdd  sg13_lv_pmos  w={wswitch}  l=0.13u
xp105n1  pa11  code1    pb05  vss  sg13_lv_nmos  w={wswitch}  l=0.13u
xp105p1  pa11  code1_b  pb05  vdd  sg13_lv_pmos  w={wswitch}  l=0.13u
xp106n0  pa12  code1_b  pb06  vss  sg13_lv_nmos  w={wswitch}  l=0.13u
xp106p0  pa12  code1    pb06  vdd  sg13_lv_pmos  w={wswitch}  l=0.13u
xp106n1  pa13  code1    pb06  vss  sg13_lv_nmos  w={wswitch}  l=0.13u
xp106p1  pa13  code1_b  pb06  vdd  sg13_lv_pmos  w={wswitch}  l=0.13u
xp107n0  pa14  code1_b  pb07  vss  sg13_lv_nmos  w={wswitch}  l=0.13u
xp107p0  pa14  code1    pb07  vdd  sg13_lv_pmos  w={wswitch}  l=0.13u
xp107n1  pa15  code1    pb07  vss  sg13_lv_nmos  w={wswitch}  l=0.13u
xp107p1  pa15  code1_b  pb07  vdd  sg13_lv_pmos  w={wswitch}  l=0.13u

* code2 level
xp200n0  pb00  code2_b  pc00  vss  sg13_lv_nmos  w={wswitch}  l=0.13u
xp200p0  pb00  code2    pc00  vdd  sg13_lv_pmos  w={wswitch}  l=0.13u
xp200n1  pb01  code2    pc00  vss  sg13_lv_nmos  w={wswitch}  l=0.13u
xp200p1  pb01  code2_b  pc00  vdd  sg13_lv_pmos  w={wswitch}  l=0.13u
xp201n0  pb02  code2_b  pc01  vss  sg13_lv_nmos  w={wswitch}  l=0.13u
xp201p0  pb02  code2    pc01  vdd  sg13_lv_pmos  w={wswitch}  l=0.13u
xp201n1  pb03  code2    pc01  vss  sg13_lv_nmos  w={wswitch}  l=0.13u
xp201p1  pb03  code2_b  pc01  vdd  sg13_lv_pmos  w={wswitch}  l=0.13u
xp202n0  pb04  code2_b  pc02  vss  sg13_lv_nmos  w={wswitch}  l=0.13u
xp202p0  pb04  code2    pc02  vdd  sg13_lv_pmos  w={wswitch}  l=0.13u
xp202n1  pb05  code2    pc02  vss  sg13_lv_nmos  w={wswitch}  l=0.13u
xp202p1  pb05  code2_b  pc02  vdd  sg13_lv_pmos  w={wswitch}  l=0.13u
xp203n0  pb06  code2_b  pc03  vss  sg13_lv_nmos  w={wswitch}  l=0.13u
xp203p0  pb06  code2    pc03  vdd  sg13_lv_pmos  w={wswitch}  l=0.13u
xp203n1  pb07  code2    pc03  vss  sg13_lv_nmos  w={wswitch}  l=0.13u
xp203p1  pb07  code2_b  pc03  vdd  sg13_lv_pmos  w={wswitch}  l=0.13u

* code3 level
xp300n0  pc00  code3_b  pd00  vss  sg13_lv_nmos  w={wswitch}  l=0.13u
xp300p0  pc00  code3    pd00  vdd  sg13_lv_pmos  w={wswitch}  l=0.13u
xp300n1  pc01  code3    pd00  vss  sg13_lv_nmos  w={wswitch}  l=0.13u
xp300p1  pc01  code3_b  pd00  vdd  sg13_lv_pmos  w={wswitch}  l=0.13u
xp301n0  pc02  code3_b  pd01  vss  sg13_lv_nmos  w={wswitch}  l=0.13u
xp301p0  pc02  code3    pd01  vdd  sg13_lv_pmos  w={wswitch}  l=0.13u
xp301n1  pc03  code3    pd01  vss  sg13_lv_nmos  w={wswitch}  l=0.13u
xp301p1  pc03  code3_b  pd01  vdd  sg13_lv_pmos  w={wswitch}  l=0.13u

* code4 level
xp400n0  pd00  code4_b  vwp   vss  sg13_lv_nmos  w={wswitch}  l=0.13u
xp400p0  pd00  code4    vwp   vdd  sg13_lv_pmos  w={wswitch}  l=0.13u
xp400n1  pd01  code4    vwp   vss  sg13_lv_nmos  w={wswitch}  l=0.13u
xp400p1  pd01  code4_b  vwp   vdd  sg13_lv_pmos  w={wswitch}  l=0.13u

* ==== Decoupling ============================================================
* vwp is decoupled to vdd, so that it follows a supply step as the sources
* of the PMOS switches do.
xcw  vw   vss  cap_cmim  w={ldec}  l={ldec}
xcp  vwp  vdd  cap_cmim  w={ldec}  l={ldec}

.ends trim_dac

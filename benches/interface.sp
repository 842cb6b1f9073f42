* ============================================================================
* benches/interface.sp    trigger, enable, code drivers and antenna load
* ============================================================================
*
* Needs .param code and the sources trig_source and en_source. The antenna
* voltage is v(antp) - v(antn).

* ==== Trigger, enable and code ================================================
xtrigbuf  trig           trig_source    vdd  0  sg13g2_buf_4
ctrig     trig           0              20f
xenbuf    en             en_source      vdd  0  sg13g2_buf_1
vcode0    code0_source   0              {vdd*(code - 2*floor(code/2))}
vcode1    code1_source   0              {vdd*(floor(code/2) - 2*floor(code/4))}
vcode2    code2_source   0              {vdd*(floor(code/4) - 2*floor(code/8))}
vcode3    code3_source   0              {vdd*(floor(code/8) - 2*floor(code/16))}
vcode4    code4_source   0              {vdd*floor(code/16)}
xcodebuf0 code0          code0_source   vdd  0  sg13g2_buf_1
xcodebuf1 code1          code1_source   vdd  0  sg13g2_buf_1
xcodebuf2 code2          code2_source   vdd  0  sg13g2_buf_1
xcodebuf3 code3          code3_source   vdd  0  sg13g2_buf_1
xcodebuf4 code4          code4_source   vdd  0  sg13g2_buf_1

* ==== Pads, bond wires and antenna ============================================
cpadp     outp           0              100f
cpadn     outn           0              100f
rbondp    outp           bondp          0.15
rbondn    outn           bondn          0.15
lbondp    bondp          antp           0.6n
lbondn    bondn          antn           0.6n
cboardp   antp           0              100f
cboardn   antn           0              100f
rantenna  antp           antn           50

* trim DAC, settling after a code step
* ============================================================================
* benches/dac_step.sp    trim DAC settling from code 16 to 24
* ============================================================================

.include ../circuits/trim_dac.sp

* ==== Supplies ==============================================================
vdac      vdd     0  {vdd}
vlogic    vbuf    0  {vdd}

* ==== Code inputs, 16 to 24 at 0.5 us =======================================
* The dc values serve the operating points at codes 23 and 25 only; the
* transient starts from the pwl values.
vc0       in0     0  dc 0
vc1       in1     0  dc 0
vc2       in2     0  dc 0
vc3       in3     0  dc 0  pwl(0 0 0.5u 0 0.5001u {vdd})
vc4       in4     0  dc {vdd}

xbuf0     code0   in0  vbuf 0 sg13g2_buf_1
xbuf1     code1   in1  vbuf 0 sg13g2_buf_1
xbuf2     code2   in2  vbuf 0 sg13g2_buf_1
xbuf3     code3   in3  vbuf 0 sg13g2_buf_1
xbuf4     code4   in4  vbuf 0 sg13g2_buf_1

* ==== DAC and load ==========================================================
xdac      code0 code1 code2 code3 code4 vw vwp vdd 0 trim_dac

* The idle line loads vw and vwp with the gates of its switches, held in
* reset as the trigger input holds it between pulses.
vline     vline   0  {vdd}
xlinea    ina     0      vline 0 sg13g2_buf_1
xlineb    inb     vline  vline 0 sg13g2_buf_1
xrst      rst     vline  vline 0 sg13g2_buf_1
xline     ina inb vw vwp rst e0 e1 e2 e3 e4 e5 e6 eb0 eb1 eb2 eb3 eb4 eb5 eb6 vdd 0 delay_line

.control
set num_threads=1
set numdgt=10
save v(vdd) v(vw)

* ==== Local step around code 24 =============================================
op
let supply = v(vdd)
set supply = $&supply

* code 23
alter vc0 dc = $supply
alter vc1 dc = $supply
alter vc2 dc = $supply
op
let vw23 = v(vw)
set vw23 = $&vw23

* code 25
alter vc1 dc = 0
alter vc2 dc = 0
alter vc3 dc = $supply
op
let vw25 = v(vw)
set vw25 = $&vw25

* back to code 16 for the transient's operating point
alter vc0 dc = 0
alter vc3 dc = 0

* ==== Step ==================================================================
tran 1n 4.5u 0 5n
let final = v(vw)[length(v(vw)) - 1]
* quarter of the mean step on either side of code 24
let band = abs($vw25 - $vw23) / 8
let outside = abs(v(vw) - final) gt band
let settle = (vecmax(outside * time) - 0.5e-6) * 1e6

echo "t_settle_us = $&settle"
echo "vw_final_v = $&final"
.endc

.end

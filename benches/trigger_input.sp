trigger_input: one-shot cases in one transient
* ============================================================================
* benches/trigger_input.sp    one-shot trigger input against short triggers
* ============================================================================

* ==== Supply ================================================================
* Bench drivers and the line stand-in sit on their own ideal source, so the
* idle current is that of the block and its decoupling alone.
vsrc   src     0       {vdd}
rsrc   src     board   0.1
cboard board   esr     100n
resr   esr     0       0.1
lbond  board   vdd     1n
xdecap vdd     0       supply_decap
vbench vbench  0       {vdd}

* ==== Trigger and enable ====================================================
* Cases by trig rising edge
*   10 ns   normal, 2 ns high
*   20 ns   300 ps high
*   30 ns   300 ps high, second edge after 300 ps low while the line is busy
*   45 ns   en low
*   60 ns   en falls 400 ps after the edge
*   70 ns   held high for 10 ns
*   90 ns   en falls 150 ps after the edge, rises again at 100 ns with no edge
*  110 ns   en falls 100 ps before the edge
vtrig  trigsrc 0  pwl(0 0  10n 0  10.1n {vdd}  12n {vdd}  12.1n 0
+                     20n 0  20.1n {vdd}  20.3n {vdd}  20.4n 0
+                     30n 0  30.1n {vdd}  30.3n {vdd}  30.4n 0  30.6n 0  30.7n {vdd}  30.9n {vdd}  31n 0
+                     45n 0  45.1n {vdd}  47n {vdd}  47.1n 0
+                     60n 0  60.1n {vdd}  62n {vdd}  62.1n 0
+                     70n 0  70.1n {vdd}  80n {vdd}  80.1n 0
+                     90n 0  90.1n {vdd}  92n {vdd}  92.1n 0
+                     110n 0  110.1n {vdd}  112n {vdd}  112.1n 0)
xtrig  trig    trigsrc vbench  0  sg13g2_buf_4
ctrig  trig    0       20f                              $ estimate: trig wire

ven    ensrc   0  pwl(0 0  5n 0  5.1n {vdd}  40n {vdd}  40.1n 0  52n 0  52.1n {vdd}
+                     60.4n {vdd}  60.5n 0  66n 0  66.1n {vdd}
+                     90.2n {vdd}  90.3n 0  100n 0  100.1n {vdd}  110n {vdd}  110.1n 0)
xen    en      ensrc   vbench  0  sg13g2_buf_1

* ==== Device under test =====================================================
xdut   trig  en  done  ina  inb  rst  vdd  0  trigger_input
cina   ina     0       40f                              $ estimate: lead-cell input, 28.5 um of gate, and wire
cinb   inb     0       40f                              $ estimate: lead-cell input, 28.5 um of gate, and wire
crst   rst     0       10f                              $ estimate: eight reset gates and wire

* ==== Delay line stand-in ===================================================
* Eleven kit buffers give done about 0.6 ns after ina, in both directions,
* in place of the delay line and its E6 balun.
xline1   line1   ina     vbench  0  sg13g2_buf_1
xline2   line2   line1   vbench  0  sg13g2_buf_1
xline3   line3   line2   vbench  0  sg13g2_buf_1
xline4   line4   line3   vbench  0  sg13g2_buf_1
xline5   line5   line4   vbench  0  sg13g2_buf_1
xline6   line6   line5   vbench  0  sg13g2_buf_1
xline7   line7   line6   vbench  0  sg13g2_buf_1
xline8   line8   line7   vbench  0  sg13g2_buf_1
xline9   line9   line8   vbench  0  sg13g2_buf_1
xline10  line10  line9   vbench  0  sg13g2_buf_1
xline11  done    line10  vbench  0  sg13g2_buf_1

.control
set num_threads=1
save v(trig) v(ina) v(inb) v(done) v(rst) v(vdd) i(lbond)
tran 5p 130n 0 5p

* ==== Threshold crossings ===================================================
* Crossing times are interpolated between samples, and each case window
* keeps the first crossing inside it.
let half   = v(vdd)[0]/2
let n      = length(time)
let t0     = time[0,n-2]
let t1     = time[1,n-1]
let dt     = t1 - t0
let never  = 1

let a0     = v(ina)[0,n-2]
let a1     = v(ina)[1,n-1]
let a_up   = (a0 lt half) and (a1 ge half)
let a_down = (a0 ge half) and (a1 lt half)
let a_at   = t0 + dt * (half - a0) / (a1 - a0 + 1e-30)

let b0     = v(inb)[0,n-2]
let b1     = v(inb)[1,n-1]
let b_down = (b0 ge half) and (b1 lt half)
let b_at   = t0 + dt * (half - b0) / (b1 - b0 + 1e-30)

let g0     = v(trig)[0,n-2]
let g1     = v(trig)[1,n-1]
let g_up   = (g0 lt half) and (g1 ge half)
let g_at   = t0 + dt * (half - g0) / (g1 - g0 + 1e-30)

let d0     = v(done)[0,n-2]
let d1     = v(done)[1,n-1]
let d_up   = (d0 lt half) and (d1 ge half)
let d_at   = t0 + dt * (half - d0) / (d1 - d0 + 1e-30)

* ==== Pulse counts ==========================================================
let m             = length(t1)
let w_normal      = (t1 gt 9.5n) and (t1 lt 19.5n)
let w_short_high  = (t1 gt 19.5n) and (t1 lt 29.5n)
let w_short_low   = (t1 gt 29.5n) and (t1 lt 39.5n)
let w_disabled    = (t1 gt 44.5n) and (t1 lt 54.5n)
let w_en_dropped  = (t1 gt 59.5n) and (t1 lt 69.5n)
let w_held        = (t1 gt 69.5n) and (t1 lt 84.5n)
let w_en_late     = (t1 gt 89.5n) and (t1 lt 99.5n)
let w_en_again    = (t1 gt 99.5n) and (t1 lt 109.5n)
let w_en_early    = (t1 gt 109.5n) and (t1 lt 119.5n)
let pulses_normal     = mean(a_up * w_normal) * m
let pulses_short_high = mean(a_up * w_short_high) * m
let pulses_short_low  = mean(a_up * w_short_low) * m
let pulses_disabled   = mean(a_up * w_disabled) * m
let pulses_en_dropped = mean(a_up * w_en_dropped) * m
let pulses_held       = mean(a_up * w_held) * m
let pulses_en_late    = mean(a_up * w_en_late) * m
let pulses_en_again   = mean(a_up * w_en_again) * m
let pulses_en_early   = mean(a_up * w_en_early) * m

* ==== Edge timing, normal and en dropped ====================================
let ina_rise  = vecmin(a_at * a_up * w_normal + never * (1 - a_up * w_normal))
let ina_fall  = vecmin(a_at * a_down * w_normal + never * (1 - a_down * w_normal))
let inb_fall  = vecmin(b_at * b_down * w_normal + never * (1 - b_down * w_normal))
let trig_rise = vecmin(g_at * g_up * w_normal + never * (1 - g_up * w_normal))
let done_rise = vecmin(d_at * d_up * w_normal + never * (1 - d_up * w_normal))
let drop_rise = vecmin(a_at * a_up * w_en_dropped + never * (1 - a_up * w_en_dropped))
let drop_fall = vecmin(a_at * a_down * w_en_dropped + never * (1 - a_down * w_en_dropped))
let width_normal_ps     = (ina_fall - ina_rise) * 1e12
let width_en_dropped_ps = (drop_fall - drop_rise) * 1e12
let skew_ina_inb_ps     = abs(ina_rise - inb_fall) * 1e12
let trig_to_ina_ps      = (ina_rise - trig_rise) * 1e12
let line_ps             = (done_rise - ina_rise) * 1e12

let rst1      = v(rst)[1,n-1]

* ==== Reset while the line is busy ==========================================
* busy from ina rising until done falls; rst must stay low throughout
let busy      = (a1 ge half) or (d1 ge half)
let rst_while_busy_v = vecmax(rst1 * busy * (w_en_late + w_en_early))

* ==== Reset level and idle current ==========================================
let before    = (t1 gt 44n) and (t1 lt 44.9n)
let rst_when_disabled_v = mean(rst1 * before) / mean(before)
let quiet     = (t1 gt 120n) and (t1 le 130n)
let i0        = i(lbond)[0,n-2]
let i1        = i(lbond)[1,n-1]
let charge    = mean((i0 + i1) / 2 * dt * quiet) * m
let i_idle_na = charge / (mean(dt * quiet) * m) * 1e9

echo "pulses_normal = $&pulses_normal"
echo "width_normal_ps = $&width_normal_ps"
echo "pulses_short_high = $&pulses_short_high"
echo "pulses_short_low = $&pulses_short_low"
echo "pulses_disabled = $&pulses_disabled"
echo "pulses_held = $&pulses_held"
echo "pulses_en_dropped = $&pulses_en_dropped"
echo "width_en_dropped_ps = $&width_en_dropped_ps"
echo "pulses_en_late = $&pulses_en_late"
echo "pulses_en_again = $&pulses_en_again"
echo "pulses_en_early = $&pulses_en_early"
echo "rst_while_busy_v = $&rst_while_busy_v"
echo "skew_ina_inb_ps = $&skew_ina_inb_ps"
echo "trig_to_ina_ps = $&trig_to_ina_ps"
echo "line_ps = $&line_ps"
echo "rst_when_disabled_v = $&rst_when_disabled_v"
echo "i_idle_na = $&i_idle_na"
.endc

.end

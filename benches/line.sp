* Korlith delay line alone at codes 0, 16 and 31
* ============================================================================
* benches/line.sp    tau per cell, rail skew and energy of the delay line
* ============================================================================

.param code = 16

* ==== DAC levels, from korlith/dac_taps.py (make taps) =======================
* The string divides vdd, so each code gives the same fraction at every corner.
.param level_code0  = 0.3300
.param level_code16 = 0.7272
.param level_code31 = 0.9700
.param level = {code == 0 ? level_code0 : (code == 16 ? level_code16 : level_code31)}

* ==== Supplies ===============================================================
* The line has a source of its own, so that its charge leaves out the
* buffers and the loads.
vline     vdd         0            {vdd}
vlogic    vbuf        0            {vdd}

* ==== Bias ===================================================================
* 1 kohm and 3 pF stand for the DAC's tree and output decoupling.
vw        vw_source   0            {level*vdd}
vwp       vwp_source  0            {vdd - level*vdd}
rw        vw_source   vw           1k
rwp       vwp_source  vwp          1k
cw        vw          0            3p
cwp       vwp         vdd          3p

* ==== Inputs =================================================================
* rst is released at 0.3 ns. The forward wave starts at 1 ns and the return
* wave at 4 ns, after the slowest forward wave has left the line.
vrst      rst_source  0            pwl(0 {vdd} 0.2n {vdd} 0.3n 0)
vina      ina_source  0            pwl(0 0 1n 0 1.1n {vdd} 4n {vdd} 4.1n 0)
vinb      inb_source  0            pwl(0 {vdd} 1n {vdd} 1.1n 0 4n 0 4.1n {vdd})
xbufrst   rst         rst_source   vbuf  0  sg13g2_buf_4
xbufa     ina         ina_source   vbuf  0  sg13g2_buf_4
xbufb     inb         inb_source   vbuf  0  sg13g2_buf_4

.include line_loads.sp

.control
set num_threads=1
save vdd i(vline) e0 e1 e2 e3 e4 e5 e6 eb1
+ xline.r0a xline.r0b xline.r1a xline.r1b xline.r2a xline.r2b xline.r3a xline.r3b
+ xline.r4a xline.r4b xline.r5a xline.r5b xline.r6a xline.r6b

* ==== Codes 0, 16 and 31 =====================================================
* The lead cell takes whatever skew the input buffers leave, so the skew and
* rise-fall figures cover the six delay cells.
foreach code 0 31 16
  alterparam code = $code
  reset
  tran 1p 7n 0 1p
  let half = v(vdd)[0] / 2

  meas tran edge0 when v(e0)=half rise=1
  let previous = edge0
  foreach k 1 2 3 4 5 6
    meas tran edge when v(e$k)=half rise=1
    let tau = (edge - previous) * 1e12
    let previous = edge
    echo "tau{$k}_code{$code}_ps = $&tau"
  end

  let skew_worst = 0
  let rise_fall_worst = 0
  foreach k 1 2 3 4 5 6
    let j = $k - 1
    meas tran out_fall when v(xline.r{$k}a)=half fall=1
    meas tran out_rise when v(xline.r{$k}b)=half rise=1
    meas tran in_fall when v(xline.r{$&j}a)=half fall=1
    meas tran in_rise when v(xline.r{$&j}b)=half rise=1
    let skew = abs(out_fall - out_rise) * 1e12
    let difference = abs((out_rise - in_fall) - (out_fall - in_rise)) * 1e12
    if skew > skew_worst
      let skew_worst = skew
    end
    if difference > rise_fall_worst
      let rise_fall_worst = difference
    end
  end
  echo "rail_skew_code{$code}_ps = $&skew_worst"
  echo "rise_fall_code{$code}_ps = $&rise_fall_worst"

  meas tran eb_edge when v(eb1)=half fall=1
  meas tran e_edge when v(e1)=half rise=1
  let balun_skew = (eb_edge - e_edge) * 1e12
  echo "balun_skew_code{$code}_ps = $&balun_skew"

* forward and return wave, 0.5 to 7 ns; the idle draw is a few nA
  meas tran charge integ i(vline) from=0.5n to=7n
  let energy = -charge * v(vdd)[0] * 1e12
  echo "line_energy_code{$code}_pj = $&energy"
end
.endc

.end

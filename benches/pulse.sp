* Korlith pulse at codes 0, 31 and 16
* ============================================================================
* benches/pulse.sp    one pulse of the whole circuit at three codes
* ============================================================================

.include ../circuits/korlith.sp

.param code     = 16
.param en_level = 1
vtrig     trig_source    0    pwl(0 0 2n 0 2.1n {vdd} 4.1n {vdd} 4.2n 0)
.include environment.sp

xkorlith  trig en code0 code1 code2 code3 code4 vm1 vm2 vm3 vm4 vm5 vm6
+         outp outn vdd vdd_drv 0 korlith

.control
set num_threads=1
save vdd_drv v(antp) v(antn)
+ xkorlith.xcore.xout.ep1 xkorlith.xcore.xout.ep2 xkorlith.xcore.xout.ep3
+ xkorlith.xcore.xout.ep4 xkorlith.xcore.xout.ep5 xkorlith.xcore.xout.ep6
+ xkorlith.xcore.xout.epn1 xkorlith.xcore.xout.epn2 xkorlith.xcore.xout.epn3
+ xkorlith.xcore.xout.epn4 xkorlith.xcore.xout.epn5 xkorlith.xcore.xout.epn6
+ xkorlith.xcore.xout.es6
+ vdd xkorlith.xcore.e0 xkorlith.xcore.e1 xkorlith.xcore.e2 xkorlith.xcore.e3
+ xkorlith.xcore.e4 xkorlith.xcore.e5 xkorlith.xcore.e6
+ xkorlith.xcore.xline.r0a xkorlith.xcore.xline.r0b xkorlith.xcore.xline.r1a
+ xkorlith.xcore.xline.r1b xkorlith.xcore.xline.r2a xkorlith.xcore.xline.r2b
+ xkorlith.xcore.xline.r3a xkorlith.xcore.xline.r3b xkorlith.xcore.xline.r4a
+ xkorlith.xcore.xline.r4b xkorlith.xcore.xline.r5a xkorlith.xcore.xline.r5b
+ xkorlith.xcore.xline.r6a xkorlith.xcore.xline.r6b

* code 16 last, so its plot is the one left for the capture of antenna.txt
foreach code 0 31 16
  alterparam code = $code
  reset
  tran 1p 7n 0 2p

  * windows at the switch gates: EP(n) to EP(n+1), the sixth to the short gate
  let half = v(vdd_drv)[0] / 2
  meas tran start1 when v(xkorlith.xcore.xout.ep1)=half rise=1
  let previous = start1
  let shortest = 1
  let longest = 0
  let total = 0
  foreach n 2 3 4 5 6 7
    if $n = 7
      meas tran start when v(xkorlith.xcore.xout.es6)=half rise=1
    else
      meas tran start when v(xkorlith.xcore.xout.ep$n)=half rise=1
    end
    let width = start - previous
    let previous = start
    let total = total + width
    if width < shortest
      let shortest = width
    end
    if width > longest
      let longest = width
    end
  end
  let spread = 100 * (longest - shortest) / (total / 6)
  let window_ps = total / 6 * 1e12
  echo "window_code{$code}_ps = $&window_ps"
  echo "window_spread_code{$code}_pct = $&spread"

  * skew between EP rising and EPN falling; the 0.22 V branches use EP alone
  let skew_worst = 0
  foreach n 2 3 4 5
    meas tran ep_up when v(xkorlith.xcore.xout.ep$n)=half rise=1
    meas tran epn_down when v(xkorlith.xcore.xout.epn$n)=half fall=1
    let skew = abs(ep_up - epn_down) * 1e12
    if skew > skew_worst
      let skew_worst = skew
    end
  end
  echo "ep_epn_skew_code{$code}_ps = $&skew_worst"

  * line timing on vdd: tau per cell, rail skew, rise against fall
  let half_line = v(vdd)[0] / 2
  meas tran edge0 when v(xkorlith.xcore.e0)=half_line rise=1
  let previous = edge0
  foreach k 1 2 3 4 5 6
    meas tran edge when v(xkorlith.xcore.e$k)=half_line rise=1
    let tau = (edge - previous) * 1e12
    let previous = edge
    echo "tau{$k}_code{$code}_ps = $&tau"
  end

  * the lead cell is an end dummy that takes the skew of the trigger input
  let skew_worst = 0
  foreach k 1 2 3 4 5 6
    meas tran fall_a when v(xkorlith.xcore.xline.r{$k}a)=half_line fall=1
    meas tran rise_b when v(xkorlith.xcore.xline.r{$k}b)=half_line rise=1
    let skew = abs(fall_a - rise_b) * 1e12
    if skew > skew_worst
      let skew_worst = skew
    end
  end
  echo "rail_skew_code{$code}_ps = $&skew_worst"

  let rise_fall_worst = 0
  foreach k 1 2 3 4 5 6
    let j = $k - 1
    meas tran out_fall when v(xkorlith.xcore.xline.r{$k}a)=half_line fall=1
    meas tran out_rise when v(xkorlith.xcore.xline.r{$k}b)=half_line rise=1
    meas tran in_rise when v(xkorlith.xcore.xline.r{$&j}b)=half_line rise=1
    meas tran in_fall when v(xkorlith.xcore.xline.r{$&j}a)=half_line fall=1
    let difference = abs((out_rise - in_fall) - (out_fall - in_rise)) * 1e12
    if difference > rise_fall_worst
      let rise_fall_worst = difference
    end
  end
  echo "rise_fall_code{$code}_ps = $&rise_fall_worst"

  let vant = v(antp) - v(antn)
  linearize vant
  if $code = 16
    wrdata antenna.txt vant
  else
    wrdata antenna_code{$code}.txt vant
  end
  setplot tran1
end
.endc

.end

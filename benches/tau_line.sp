* Korlith delay line timing at codes 0, 16 and 31
* ============================================================================
* benches/tau_line.sp    tau per cell and rail skew in the whole circuit
* ============================================================================

.include ../circuits/korlith.sp

.param code     = 16
.param en_level = 1
vtrig     trig_source    0    pwl(0 0 2n 0 2.1n {vdd} 3.9n {vdd} 4n 0)
.include environment.sp

xkorlith  trig en code0 code1 code2 code3 code4 vm1 vm2 vm3 vm4 vm5 vm6
+         outp outn vdd vdd_drv 0 korlith

.control
set num_threads=1
save vdd xkorlith.xcore.e0 xkorlith.xcore.e1 xkorlith.xcore.e2 xkorlith.xcore.e3
+ xkorlith.xcore.e4 xkorlith.xcore.e5 xkorlith.xcore.e6
+ xkorlith.xcore.xline.r0a xkorlith.xcore.xline.r0b xkorlith.xcore.xline.r1a
+ xkorlith.xcore.xline.r1b xkorlith.xcore.xline.r2a xkorlith.xcore.xline.r2b
+ xkorlith.xcore.xline.r3a xkorlith.xcore.xline.r3b xkorlith.xcore.xline.r4a
+ xkorlith.xcore.xline.r4b xkorlith.xcore.xline.r5a xkorlith.xcore.xline.r5b
+ xkorlith.xcore.xline.r6a xkorlith.xcore.xline.r6b

* ==== Codes 0, 16 and 31, first pulse ========================================
foreach code 0 31 16
  alterparam code = $code
  reset
  tran 1p 4.5n 0 2p
  let half = v(vdd)[0] / 2
  meas tran edge0 when v(xkorlith.xcore.e0)=half rise=1
  let previous = edge0
  let skew_worst = 0
  let rise_fall_worst = 0
  foreach k 1 2 3 4 5 6
    meas tran edge when v(xkorlith.xcore.e$k)=half rise=1
    let tau = (edge - previous) * 1e12
    let previous = edge
    echo "tau{$k}_code{$code}_ps = $&tau"
  end
* the lead cell is an end dummy that takes the skew of the trigger input
  foreach k 1 2 3 4 5 6
    meas tran fall_a when v(xkorlith.xcore.xline.r{$k}a)=half fall=1
    meas tran rise_b when v(xkorlith.xcore.xline.r{$k}b)=half rise=1
    let skew = abs(fall_a - rise_b) * 1e12
    if skew > skew_worst
      let skew_worst = skew
    end
  end
  echo "rail_skew_code{$code}_ps = $&skew_worst"
  foreach k 1 2 3 4 5 6
    let j = $k - 1
    meas tran out_fall when v(xkorlith.xcore.xline.r{$k}a)=half fall=1
    meas tran out_rise when v(xkorlith.xcore.xline.r{$k}b)=half rise=1
    meas tran in_rise when v(xkorlith.xcore.xline.r{$&j}b)=half rise=1
    meas tran in_fall when v(xkorlith.xcore.xline.r{$&j}a)=half fall=1
    let difference = abs((out_rise - in_fall) - (out_fall - in_rise)) * 1e12
    if difference > rise_fall_worst
      let rise_fall_worst = difference
    end
  end
  echo "rise_fall_code{$code}_ps = $&rise_fall_worst"
end

.endc

.end

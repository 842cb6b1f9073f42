* Korlith delay line timing at codes 0, 16, 31 and three idle times
* ============================================================================
* benches/tau_line.sp    tau per cell, rail skew and idle dependence
* ============================================================================

.include ../circuits/korlith.sp

.param code     = 16
.param en_level = 1
* pulses at 2 ns, then after 2.5 ns, 100 ns and 10 us of idle
vtrig     trig_source    0    pwl(0 0 2n 0 2.1n {vdd} 3.9n {vdd} 4n 0
+                              5.9n 0 6n {vdd} 7.9n {vdd} 8n 0
+                              107.9n 0 108n {vdd} 109.9n {vdd} 110n 0
+                              10.1099u 0 10.11u {vdd} 10.1119u {vdd} 10.112u 0)
.include environment.sp

xkorlith  trig en code0 code1 code2 code3 code4 vm1 vm2 vm3 vm4 vm5 vm6
+         outp outn vdd vdd_drv 0 korlith

* ==== Time points during the pulses ==========================================
* The idle run needs a 200 ps step between pulses. Each of these sources puts
* a breakpoint every 2 ps over the 2 ns after a trigger edge, so every edge
* is resolved to well under the 0.14 ps (0.2 % of tau) that the idle figure
* needs, while the idle stretches stay cheap.
vgrid1    grid1  0  pulse(0 1 2.1n 2p 2p 2p 8p 250)
vgrid2    grid2  0  pulse(0 1 6n 2p 2p 2p 8p 250)
vgrid3    grid3  0  pulse(0 1 108n 2p 2p 2p 8p 250)
vgrid4    grid4  0  pulse(0 1 10.11u 2p 2p 2p 8p 250)
rgrid1    grid1  0  1k
rgrid2    grid2  0  1k
rgrid3    grid3  0  1k
rgrid4    grid4  0  1k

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
  if $code = 16
    tran 1p 10.1135u 0 200p
  else
    tran 1p 4.5n 0 2p
  end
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

* ==== Idle time at code 16 ==================================================
foreach pulse 2 3 4
  meas tran first when v(xkorlith.xcore.e0)=half rise=$pulse
  meas tran last when v(xkorlith.xcore.e6)=half rise=$pulse
  let tau_mean = (last - first) / 6 * 1e12
  if $pulse = 2
    echo "tau_idle_2n5_ps = $&tau_mean"
    let tau_short = tau_mean
  end
  if $pulse = 3
    echo "tau_idle_100n_ps = $&tau_mean"
    let tau_medium = tau_mean
  end
  if $pulse = 4
    echo "tau_idle_10u_ps = $&tau_mean"
    let tau_long = tau_mean
  end
end
let highest = tau_short
let lowest = tau_short
if tau_medium > highest
  let highest = tau_medium
end
if tau_long > highest
  let highest = tau_long
end
if tau_medium < lowest
  let lowest = tau_medium
end
if tau_long < lowest
  let lowest = tau_long
end
let spread = 100 * (highest - lowest) / tau_short
echo "tau_idle_spread_pct = $&spread"
.endc

.end

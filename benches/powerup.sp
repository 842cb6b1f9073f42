* Korlith power-up in the permitted and a forbidden supply order
* ============================================================================
* benches/powerup.sp    supply order at power-up with trig held high
* ============================================================================

.include ../circuits/korlith.sp

.param code     = 16
.param en_level = 0
* ramps start at these times; the forbidden order raises the rails with
* vdd_drv and leaves vdd off
.param t_vdd    = 0.1u
.param t_drv    = 0.1u
.param t_rails  = 1.5u
.param t_enable = 3u

* ==== Ramped supplies =========================================================
vvdd      vdd_board      0    pwl(0 0 {t_vdd} 0 {t_vdd+1u} {vdd})
rvdd      vdd_board      vdd_bond       0.1
lvdd      vdd_bond       vdd            1n
vvdd_drv  drv_board      0    pwl(0 0 {t_drv} 0 {t_drv+1u} {vdd_drv})
rdrv      drv_board      drv_bond       0.1
ldrv      drv_bond       vdd_drv        1n
.include rails.sp
vrail1    vm1_board      0    pwl(0 0 {t_rails} 0 {t_rails+1u} {vm_low})
vrail2    vm2_board      0    pwl(0 0 {t_rails} 0 {t_rails+1u} {vm_mid})
vrail3    vm3_board      0    pwl(0 0 {t_rails} 0 {t_rails+1u} {vm_high})
vrail4    vm4_board      0    pwl(0 0 {t_rails} 0 {t_rails+1u} {vm_high})
vrail5    vm5_board      0    pwl(0 0 {t_rails} 0 {t_rails+1u} {vm_mid})
vrail6    vm6_board      0    pwl(0 0 {t_rails} 0 {t_rails+1u} {vm_low})
rvm1      vm1_board      vm1_bond       0.1
rvm2      vm2_board      vm2_bond       0.1
rvm3      vm3_board      vm3_bond       0.1
rvm4      vm4_board      vm4_bond       0.1
rvm5      vm5_board      vm5_bond       0.1
rvm6      vm6_board      vm6_bond       0.1
lvm1      vm1_bond       vm1            1n
lvm2      vm2_bond       vm2            1n
lvm3      vm3_bond       vm3            1n
lvm4      vm4_bond       vm4            1n
lvm5      vm5_bond       vm5            1n
lvm6      vm6_bond       vm6            1n

* trig follows vdd and stays high, en rises once every supply is up
vtrig     trig_source    0    pwl(0 0 {t_vdd} 0 {t_vdd+1u} {vdd})
.include enable.sp
.include interface.sp
ven_ramp  en_ramp        0    pwl(0 0 {t_enable} 0 {t_enable+0.1n} {vdd})
* en_source of the interface is held at 0 by en_level; the ramp drives en instead
xenbuf2   en_late        en_ramp        vdd  0  sg13g2_buf_1

xkorlith  trig en_late code0 code1 code2 code3 code4 vm1 vm2 vm3 vm4 vm5 vm6
+         outp outn vdd vdd_drv 0 korlith

* ==== Step control ============================================================
* The trigger flop regenerates into its state while vdd passes 0.45 to 0.7 V
* at slow_cold, and under the default truncation tolerance the step ran
* nanoseconds into it and collapsed. The tighter tolerance gives the figures
* of a 0.2 ns maximum step.
.options trtol=1

.control
set num_threads=1
save vdd vdd_drv antp antn outp i(vvdd) i(vvdd_drv) i(vrail1) i(vrail2) i(vrail3) i(vrail4) i(vrail5) i(vrail6)

* ==== Permitted order =========================================================
* Current can pass from one rail into another, so each rail is reported alone.
tran 100p 4u 0 10n
let vant = v(antp) - v(antn)
meas tran low_vdd min i(vvdd)
meas tran low_drv min i(vvdd_drv)
meas tran vout_max max vant
meas tran vout_min min vant
meas tran end_vdd avg i(vvdd) from=3.5u to=4u
meas tran end_drv avg i(vvdd_drv) from=3.5u to=4u
let rail_peak = 0
let rail_final = 0
foreach n 1 2 3 4 5 6
  meas tran rail_max max i(vrail$n)
  meas tran rail_min min i(vrail$n)
  meas tran rail_end avg i(vrail$n) from=3.5u to=4u
  let rail_abs = abs(rail_max)
  if abs(rail_min) > rail_abs
    let rail_abs = abs(rail_min)
  end
  if rail_abs > rail_peak
    let rail_peak = rail_abs
  end
  if abs(rail_end) > rail_final
    let rail_final = abs(rail_end)
  end
end
let peak_vdd_ma = -low_vdd * 1e3
let peak_drv_ma = -low_drv * 1e3
let peak_rail_ma = rail_peak * 1e3
let final_rail_ua = rail_final * 1e6
let vout_peak_mv = 1e3 * (vout_max - vout_min)
let final_ua = -(end_vdd + end_drv) * 1e6
echo "permitted_peak_vdd_ma = $&peak_vdd_ma"
echo "permitted_peak_vdd_drv_ma = $&peak_drv_ma"
echo "permitted_peak_rail_ma = $&peak_rail_ma"
echo "permitted_final_supplies_ua = $&final_ua"
echo "permitted_final_rail_ua = $&final_rail_ua"
echo "permitted_vout_pp_mv = $&vout_peak_mv"

* ==== Forbidden order: rails with vdd_drv, vdd stays off ======================
alterparam t_vdd = 100u
alterparam t_rails = 0.1u
reset
tran 100p 4u 0 10n
let vant = v(antp) - v(antn)
meas tran low_drv min i(vvdd_drv)
meas tran end_drv avg i(vvdd_drv) from=3.5u to=4u
meas tran vout_end avg v(outp) from=3.5u to=4u
let rail_peak = 0
let rail_final = 0
foreach n 1 2 3 4 5 6
  meas tran rail_max max i(vrail$n)
  meas tran rail_min min i(vrail$n)
  meas tran rail_end avg i(vrail$n) from=3.5u to=4u
  let rail_abs = abs(rail_max)
  if abs(rail_min) > rail_abs
    let rail_abs = abs(rail_min)
  end
  if rail_abs > rail_peak
    let rail_peak = rail_abs
  end
  if abs(rail_end) > rail_final
    let rail_final = abs(rail_end)
  end
end
let peak_drv_ma = -low_drv * 1e3
let final_drv_ma = -end_drv * 1e3
let peak_rail_ma = rail_peak * 1e3
let final_rail_ma = rail_final * 1e3
echo "forbidden_peak_vdd_drv_ma = $&peak_drv_ma"
echo "forbidden_final_vdd_drv_ma = $&final_drv_ma"
echo "forbidden_peak_rail_ma = $&peak_rail_ma"
echo "forbidden_final_rail_ma = $&final_rail_ma"
echo "forbidden_outp_v = $&vout_end"
.endc

.end

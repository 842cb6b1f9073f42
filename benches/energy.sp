* Korlith energy per pulse at 200 MHz
* ============================================================================
* benches/energy.sp    energy from every supply and rail at 200 MHz
* ============================================================================

.include ../circuits/korlith.sp

.param code     = 16
.param en_level = 1
* one settling pulse, then four counted periods of 5 ns
vtrig     trig_source    0    pulse(0 {vdd} 2n 100p 100p 2.4n 5n)
.include environment.sp

xkorlith  trig en code0 code1 code2 code3 code4 vm1 vm2 vm3 vm4 vm5 vm6
+         outp outn vdd vdd_drv 0 korlith

.tran 1p 27.1n 0 10p

.control
set num_threads=1
save vdd vdd_drv vdd_board drv_board vm1 vm2 vm3 vm4 vm5 vm6 i(vvdd) i(vvdd_drv)
+ vm1_board vm2_board vm3_board vm4_board vm5_board vm6_board
+ i(vrail1) i(vrail2) i(vrail3) i(vrail4) i(vrail5) i(vrail6) antp antn
+ i(lvdd) i(ldrv) i(lvm1) i(lvm2) i(lvm3) i(lvm4) i(lvm5) i(lvm6)
+ xkorlith.xcore.rail1 xkorlith.xcore.rail2 xkorlith.xcore.rail3
+ xkorlith.xcore.rail4 xkorlith.xcore.rail5 xkorlith.xcore.rail6
run

* power from every ideal source
let power = -(v(vdd_board)*i(vvdd) + v(drv_board)*i(vvdd_drv))
let power = power - (v(vm1_board)*i(vrail1) + v(vm2_board)*i(vrail2) + v(vm3_board)*i(vrail3))
let power = power - (v(vm4_board)*i(vrail4) + v(vm5_board)*i(vrail5) + v(vm6_board)*i(vrail6))
meas tran energy integ power from=6.9n to=26.9n
let e_pulse = energy / 4 * 1e12
echo "e_pulse_pj = $&e_pulse"

* the same energy split by source
let p_vdd   = -v(vdd_board)*i(vvdd)
let p_drv   = -v(drv_board)*i(vvdd_drv)
let p_rails = power - p_vdd - p_drv
meas tran energy_vdd integ p_vdd from=6.9n to=26.9n
meas tran energy_drv integ p_drv from=6.9n to=26.9n
meas tran energy_rails integ p_rails from=6.9n to=26.9n
let e_vdd = energy_vdd / 4 * 1e12
let e_drv = energy_drv / 4 * 1e12
let e_rails = energy_rails / 4 * 1e12
echo "e_vdd_pj = $&e_vdd"
echo "e_vdd_drv_pj = $&e_drv"
echo "e_rails_pj = $&e_rails"

* the same energy on the chip side of the bond wires, as a cross-check
let chip = v(vdd)*i(lvdd) + v(vdd_drv)*i(ldrv)
let chip = chip + v(vm1)*i(lvm1) + v(vm2)*i(lvm2) + v(vm3)*i(lvm3)
let chip = chip + v(vm4)*i(lvm4) + v(vm5)*i(lvm5) + v(vm6)*i(lvm6)
meas tran energy_chip integ chip from=6.9n to=26.9n
let e_chip = energy_chip / 4 * 1e12
echo "e_pulse_chip_side_pj = $&e_chip"

* rail droop in the last period, against the rail before its trigger
let droop_worst = 0
foreach n 1 2 3 4 5 6
  meas tran before find v(xkorlith.xcore.rail$n) at=21.9n
  meas tran lowest min v(xkorlith.xcore.rail$n) from=21.9n to=26.9n
  let droop = 100 * (before - lowest) / before
  if droop > droop_worst
    let droop_worst = droop
  end
end
echo "rail_droop_pct = $&droop_worst"

* supply ripple just before the next trigger
meas tran vdd_next find v(vdd) at=26.9n
meas tran drv_next find v(vdd_drv) at=26.9n
let ripple_vdd = abs(vdd_next - v(vdd_board)[0]) * 1e3
let ripple_drv = abs(drv_next - v(drv_board)[0]) * 1e3
echo "vdd_ripple_mv = $&ripple_vdd"
echo "vdd_drv_ripple_mv = $&ripple_drv"

* antenna capture for the lobes and the tail of every period, last because
* linearize opens a new plot
let vant = v(antp) - v(antn)
linearize vant
wrdata antenna.txt vant
.endc

.end

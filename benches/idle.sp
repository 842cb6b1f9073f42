* Korlith idle current after one pulse
* ============================================================================
* benches/idle.sp    supply and rail current between pulses
* ============================================================================

.include ../circuits/korlith.sp

.param code     = 16
.param en_level = 1
vtrig     trig_source    0    pwl(0 0 2n 0 2.1n {vdd} 4.1n {vdd} 4.2n 0)
.include environment.sp

xkorlith  trig en code0 code1 code2 code3 code4 vm1 vm2 vm3 vm4 vm5 vm6
+         outp outn vdd vdd_drv 0 korlith

.tran 10p 60n 0 100p

.control
set num_threads=1
save i(vvdd) i(vvdd_drv) i(vrail1) i(vrail2) i(vrail3) i(vrail4) i(vrail5) i(vrail6)
run

* the supply tanks have settled well before 40 ns
meas tran i_vdd avg i(vvdd) from=40n to=60n
meas tran i_drv avg i(vvdd_drv) from=40n to=60n
let rails = i(vrail1) + i(vrail2) + i(vrail3) + i(vrail4) + i(vrail5) + i(vrail6)
meas tran i_rails avg rails from=40n to=60n
let total = -(i_vdd + i_drv + i_rails) * 1e6
let vdd_ua = -i_vdd * 1e6
let drv_ua = -i_drv * 1e6
let rails_ua = -i_rails * 1e6
echo "i_idle_ua = $&total"
echo "i_vdd_ua = $&vdd_ua"
echo "i_vdd_drv_ua = $&drv_ua"
echo "i_rails_ua = $&rails_ua"
.endc

.end

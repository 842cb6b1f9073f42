* Korlith line mismatch, one sample
* ============================================================================
* benches/tau_mc.sp    end-to-end tau mismatch of the line, one sample
* ============================================================================

* the mismatch sections are requested here and loaded by signoff with its seed
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt_mismatch

.include ../circuits/korlith.sp

.param code     = 16
.param en_level = 1
vtrig     trig_source    0    pwl(0 0 2n 0 2.1n {vdd} 4.1n {vdd} 4.2n 0)
.include environment.sp

xkorlith  trig en code0 code1 code2 code3 code4 vm1 vm2 vm3 vm4 vm5 vm6
+         outp outn vdd vdd_drv 0 korlith

.tran 1p 3.5n 0 5p

.control
set num_threads=1
save xkorlith.xcore.e0 xkorlith.xcore.e1 xkorlith.xcore.e2 xkorlith.xcore.e3
+ xkorlith.xcore.e4 xkorlith.xcore.e5 xkorlith.xcore.e6 vdd
run
let half = v(vdd)[0] / 2
meas tran t0 when v(xkorlith.xcore.e0)=half rise=1
meas tran t1 when v(xkorlith.xcore.e1)=half rise=1
meas tran t5 when v(xkorlith.xcore.e5)=half rise=1
meas tran t6 when v(xkorlith.xcore.e6)=half rise=1
let mean_tau = (t6 - t0) / 6
let mismatch = 100 * ((t6 - t5) - (t1 - t0)) / mean_tau
let mean_ps = mean_tau * 1e12
echo "tau_mean_ps = $&mean_ps"
echo "tau_mismatch_pct = $&mismatch"
.endc

.end

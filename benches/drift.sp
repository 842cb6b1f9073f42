* Korlith pulse at one code
* ============================================================================
* benches/drift.sp    one whole-circuit pulse at a given code
* ============================================================================

.include ../circuits/korlith.sp

* the code is set by --at code=N
.param code     = 16
.param en_level = 1
.csparam code_now = {code}
vtrig     trig_source    0    pwl(0 0 2n 0 2.1n {vdd} 4.1n {vdd} 4.2n 0)
.include environment.sp

xkorlith  trig en code0 code1 code2 code3 code4 vm1 vm2 vm3 vm4 vm5 vm6
+         outp outn vdd vdd_drv 0 korlith

.control
set num_threads=1
save vdd_drv v(antp) v(antn)
+ xkorlith.xcore.xout.ep1 xkorlith.xcore.xout.ep2 xkorlith.xcore.xout.ep3
+ xkorlith.xcore.xout.ep4 xkorlith.xcore.xout.ep5 xkorlith.xcore.xout.ep6
+ xkorlith.xcore.xout.es6
tran 1p 7n 0 2p

* ==== Windows at the switch gates =============================================
let half = v(vdd_drv)[0] / 2
meas tran start1 when v(xkorlith.xcore.xout.ep1)=half rise=1
meas tran start7 when v(xkorlith.xcore.xout.es6)=half rise=1
let previous = start1
let shortest = 1
let longest = 0
foreach n 2 3 4 5 6 7
  if $n = 7
    meas tran start when v(xkorlith.xcore.xout.es6)=half rise=1
  else
    meas tran start when v(xkorlith.xcore.xout.ep$n)=half rise=1
  end
  let width = start - previous
  let previous = start
  if width < shortest
    let shortest = width
  end
  if width > longest
    let longest = width
  end
end
let window_ps = (start7 - start1) / 6 * 1e12
let spread = 100 * (longest - shortest) / ((start7 - start1) / 6)
echo "code = $&code_now"
echo "window_ps = $&window_ps"
echo "window_spread_pct = $&spread"

* ==== Capture =================================================================
let vant = v(antp) - v(antn)
linearize vant
wrdata antenna.txt vant
.endc

.end

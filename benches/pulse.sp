* Korlith pulse at code 16
* ============================================================================
* benches/pulse.sp    one pulse of the whole circuit at code 16
* ============================================================================

.include ../circuits/korlith.sp

.param code     = 16
.param en_level = 1
vtrig     trig_source    0    pwl(0 0 2n 0 2.1n {vdd} 4.1n {vdd} 4.2n 0)
.include environment.sp

xkorlith  trig en code0 code1 code2 code3 code4 vm1 vm2 vm3 vm4 vm5 vm6
+         outp outn vdd vdd_drv 0 korlith

.tran 1p 7n 0 2p

.control
set num_threads=1
save vdd_drv v(antp) v(antn) v(xkorlith.xcore.de0) v(xkorlith.xcore.deb0) v(xkorlith.xcore.de1) v(xkorlith.xcore.deb1)
+ v(xkorlith.xcore.de2) v(xkorlith.xcore.deb2) v(xkorlith.xcore.de3) v(xkorlith.xcore.deb3) v(xkorlith.xcore.de4)
+ v(xkorlith.xcore.deb4) v(xkorlith.xcore.de5) v(xkorlith.xcore.deb5) v(xkorlith.xcore.de6) v(xkorlith.xcore.deb6)
run

* edge skew at every driver output
let half = v(vdd_drv)[0] / 2
let skew_worst = 0
foreach k 0 1 2 3 4 5 6
  meas tran tre when v(xkorlith.xcore.de$k)=half rise=1
  meas tran tfe when v(xkorlith.xcore.deb$k)=half fall=1
  let skew = abs(tre - tfe) * 1e12
  if skew > skew_worst
    let skew_worst = skew
  end
end
echo "edge_skew_worst_ps = $&skew_worst"

* antenna capture for the spectrum, last because linearize opens a new plot
let vant = v(antp) - v(antn)
linearize vant
wrdata antenna.txt vant
.endc

.end

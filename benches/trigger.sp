* Korlith short triggers and en falling around a trigger
* ============================================================================
* benches/trigger.sp    one-shot and enable cases of the whole circuit
* ============================================================================

.include ../circuits/korlith.sp

* code 31 at slow_hot and code 0 at fast_cold, set by each row
.param code     = 31

* ==== Trigger and enable cases ================================================
* trig rising edges, ns
*    2    300 ps high
*    9    300 ps high, 300 ps low, then high again while the line is busy
*   17    en falls 100 ps before the edge, rises again at 23 ns
*   24    en falls 100 ps after the edge, rises again at 30.5 ns with no edge
*   34    en falls 1 ns after the edge and stays low
vtrig     trig_source    0    pwl(0 0 2n 0 2.1n {vdd} 2.4n {vdd} 2.5n 0
+                              9n 0 9.1n {vdd} 9.4n {vdd} 9.5n 0 9.8n 0 9.9n {vdd} 11.9n {vdd} 12n 0
+                              17n 0 17.1n {vdd} 18.1n {vdd} 18.2n 0
+                              24n 0 24.1n {vdd} 25.1n {vdd} 25.2n 0
+                              34n 0 34.1n {vdd} 35.1n {vdd} 35.2n 0)
ven       en_source      0    pwl(0 {vdd} 16.9n {vdd} 17n 0 23n 0 23.1n {vdd}
+                              24.1n {vdd} 24.2n 0 30.5n 0 30.6n {vdd}
+                              35n {vdd} 35.1n 0)
.include supplies.sp
.include interface.sp

xkorlith  trig en code0 code1 code2 code3 code4 vm1 vm2 vm3 vm4 vm5 vm6
+         outp outn vdd vdd_drv 0 korlith

.control
set num_threads=1
save antp antn vdd xkorlith.xcore.e6 xkorlith.xcore.rst
tran 2p 41n 0 5p

* line idle at the end, with en low
meas tran e6_end find v(xkorlith.xcore.e6) at=40.9n
meas tran rst_end find v(xkorlith.xcore.rst) at=40.9n
let idle_end = (e6_end lt 0.1*v(vdd)[0]) and (rst_end gt 0.9*v(vdd)[0])
echo "line_idle = $&idle_end"

let vant = v(antp) - v(antn)
linearize vant
wrdata antenna.txt vant
.endc

.end

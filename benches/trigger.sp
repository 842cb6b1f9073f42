* Korlith short trigger high and low times
* ============================================================================
* benches/trigger.sp    one-shot against 300 ps high and 300 ps low triggers
* ============================================================================

.include ../circuits/korlith.sp

.param code     = 16
.param en_level = 1
* 300 ps high at 2 ns; at 10 ns 300 ps high, 300 ps low, then high again
vtrig     trig_source    0    pwl(0 0 2n 0 2.1n {vdd} 2.4n {vdd} 2.5n 0
+                              10n 0 10.1n {vdd} 10.4n {vdd} 10.5n 0
+                              10.8n 0 10.9n {vdd} 12.9n {vdd} 13n 0)
.include environment.sp

xkorlith  trig en code0 code1 code2 code3 code4 vm1 vm2 vm3 vm4 vm5 vm6
+         outp outn vdd vdd_drv 0 korlith

.control
set num_threads=1
save antp antn
foreach code 16 31
  alterparam code = $code
  reset
  tran 2p 18n 0 5p
  let vant = v(antp) - v(antn)
  linearize vant
  wrdata antenna_code{$code}.txt vant
end
.endc

.end

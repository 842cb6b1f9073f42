* Korlith line mismatch, one sample
* ============================================================================
* benches/tau_mc.sp    tau of every cell and every pair, one mismatch sample
* ============================================================================

* the mismatch sections are requested here and loaded by signoff with its seed
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt_mismatch

* ==== Supplies ===============================================================
vline     vdd         0            {vdd}
vbench    vbench      0            {vdd}

* ==== Trigger, enable and code 16 ============================================
vtrig     trig_source 0            pwl(0 0 2n 0 2.1n {vdd} 4.1n {vdd} 4.2n 0)
ven       en_source   0            {vdd}
xtrigbuf  trig        trig_source  vbench  0  sg13g2_buf_4
xenbuf    en          en_source    vbench  0  sg13g2_buf_1
vcode4    code4_source 0           {vdd}
xcodebuf4 code4       code4_source vbench  0  sg13g2_buf_1
xcodebuf0 code0       0            vbench  0  sg13g2_buf_1
xcodebuf1 code1       0            vbench  0  sg13g2_buf_1
xcodebuf2 code2       0            vbench  0  sg13g2_buf_1
xcodebuf3 code3       0            vbench  0  sg13g2_buf_1

* ==== Trigger input, DAC and line ============================================
xtrigger  trig en e6 ina inb rst vdd 0 trigger_input
xdac      code0 code1 code2 code3 code4 vw vwp vdd 0 trim_dac
xline     ina inb vw vwp rst e0 e1 e2 e3 e4 e5 e6 eb0 eb1 eb2 eb3 eb4 eb5 eb6
+         vdd 0 delay_line

* ==== Balun loads ============================================================
* The first stage of each edge driver (at most 2 um NMOS and 4 um PMOS, here
* the wider kit inverter) and one NOR2 input; E6 has the done input instead.
xdrv_e0   drv_e0   e0   vbench  0  sg13g2_inv_4
xdrv_e1   drv_e1   e1   vbench  0  sg13g2_inv_4
xdrv_e2   drv_e2   e2   vbench  0  sg13g2_inv_4
xdrv_e3   drv_e3   e3   vbench  0  sg13g2_inv_4
xdrv_e4   drv_e4   e4   vbench  0  sg13g2_inv_4
xdrv_e5   drv_e5   e5   vbench  0  sg13g2_inv_4
xdrv_e6   drv_e6   e6   vbench  0  sg13g2_inv_4
xdrv_eb0  drv_eb0  eb0  vbench  0  sg13g2_inv_4
xdrv_eb1  drv_eb1  eb1  vbench  0  sg13g2_inv_4
xdrv_eb2  drv_eb2  eb2  vbench  0  sg13g2_inv_4
xdrv_eb3  drv_eb3  eb3  vbench  0  sg13g2_inv_4
xdrv_eb4  drv_eb4  eb4  vbench  0  sg13g2_inv_4
xdrv_eb5  drv_eb5  eb5  vbench  0  sg13g2_inv_4
xdrv_eb6  drv_eb6  eb6  vbench  0  sg13g2_inv_4
xnor_e0   nor_e0   e0   0  vbench  0  sg13g2_nor2_1
xnor_e1   nor_e1   e1   0  vbench  0  sg13g2_nor2_1
xnor_e2   nor_e2   e2   0  vbench  0  sg13g2_nor2_1
xnor_e3   nor_e3   e3   0  vbench  0  sg13g2_nor2_1
xnor_e4   nor_e4   e4   0  vbench  0  sg13g2_nor2_1
xnor_e5   nor_e5   e5   0  vbench  0  sg13g2_nor2_1
xnor_eb0  nor_eb0  eb0  0  vbench  0  sg13g2_nor2_1
xnor_eb1  nor_eb1  eb1  0  vbench  0  sg13g2_nor2_1
xnor_eb2  nor_eb2  eb2  0  vbench  0  sg13g2_nor2_1
xnor_eb3  nor_eb3  eb3  0  vbench  0  sg13g2_nor2_1
xnor_eb4  nor_eb4  eb4  0  vbench  0  sg13g2_nor2_1
xnor_eb5  nor_eb5  eb5  0  vbench  0  sg13g2_nor2_1
xnor_eb6  nor_eb6  eb6  0  vbench  0  sg13g2_nor2_1

* ==== Starting state =========================================================
* The keepers make every cell bistable, and an operating point left to find
* the reset state by itself failed in 2 of 30 samples.
.nodeset v(ina)=0 v(inb)={vdd} v(rst)={vdd}
.nodeset v(xline.r0a)={vdd} v(xline.r1a)={vdd} v(xline.r2a)={vdd} v(xline.r3a)={vdd}
.nodeset v(xline.r4a)={vdd} v(xline.r5a)={vdd} v(xline.r6a)={vdd} v(xline.r7a)={vdd}
.nodeset v(xline.r0b)=0 v(xline.r1b)=0 v(xline.r2b)=0 v(xline.r3b)=0
.nodeset v(xline.r4b)=0 v(xline.r5b)=0 v(xline.r6b)=0 v(xline.r7b)=0
.nodeset v(e0)=0 v(e1)=0 v(e2)=0 v(e3)=0 v(e4)=0 v(e5)=0 v(e6)=0
.nodeset v(eb0)={vdd} v(eb1)={vdd} v(eb2)={vdd} v(eb3)={vdd} v(eb4)={vdd} v(eb5)={vdd} v(eb6)={vdd}

.tran 1p 3.6n 0 2p

.control
set num_threads=1
save vdd e0 e1 e2 e3 e4 e5 e6
run
let half = v(vdd)[0] / 2

* ==== Cell delays ============================================================
meas tran t0 when v(e0)=half rise=1
meas tran t1 when v(e1)=half rise=1
meas tran t2 when v(e2)=half rise=1
meas tran t3 when v(e3)=half rise=1
meas tran t4 when v(e4)=half rise=1
meas tran t5 when v(e5)=half rise=1
meas tran t6 when v(e6)=half rise=1
let tau = vector(6)
let tau[0] = t1 - t0
let tau[1] = t2 - t1
let tau[2] = t3 - t2
let tau[3] = t4 - t3
let tau[4] = t5 - t4
let tau[5] = t6 - t5
let mean_tau = (t6 - t0) / 6
let mean_ps = mean_tau * 1e12
let mismatch = 100 * (tau[5] - tau[0]) / mean_tau
foreach k 1 2 3 4 5 6
  let value = tau[$k - 1] * 1e12
  echo "tau{$k}_ps = $&value"
end
echo "tau_mean_ps = $&mean_ps"
echo "tau_mismatch_pct = $&mismatch"

* ==== Every pair =============================================================
foreach i 1 2 3 4 5
  foreach j 2 3 4 5 6
    if $j > $i
      let pair = 100 * (tau[$i - 1] - tau[$j - 1]) / mean_tau
      echo "pair_{$i}{$j}_pct = $&pair"
    end
  end
end
.endc

.end

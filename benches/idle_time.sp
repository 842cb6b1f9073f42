* Korlith delay line after three idle times
* ============================================================================
* benches/idle_time.sp    tau of the line after 2.5 ns, 100 ns and 10 us idle
* ============================================================================

* ==== Supplies and bias, code 16 ==============================================
.param level_code16 = 0.7272
vline     vdd         0            {vdd}
vlogic    vbuf        0            {vdd}
vw        vw_source   0            {level_code16*vdd}
vwp       vwp_source  0            {vdd - level_code16*vdd}
rw        vw_source   vw           1k
rwp       vwp_source  vwp          1k
cw        vw          0            3p
cwp       vwp         vdd          3p

* ==== Inputs ==================================================================
* Forward waves at 2 ns, then after 2.5 ns, 100 ns and 10 us of idle; each
* return wave starts 2 ns after its forward wave.
vrst      rst_source  0  pwl(0 {vdd} 0.2n {vdd} 0.3n 0)
vina      ina_source  0  pwl(0 0 2n 0 2.1n {vdd} 4n {vdd} 4.1n 0
+                            6.6n 0 6.7n {vdd} 8.6n {vdd} 8.7n 0
+                            108.7n 0 108.8n {vdd} 110.7n {vdd} 110.8n 0
+                            10.1108u 0 10.1109u {vdd} 10.1128u {vdd} 10.1129u 0)
vinb      inb_source  0  pwl(0 {vdd} 2n {vdd} 2.1n 0 4n 0 4.1n {vdd}
+                            6.6n {vdd} 6.7n 0 8.6n 0 8.7n {vdd}
+                            108.7n {vdd} 108.8n 0 110.7n 0 110.8n {vdd}
+                            10.1108u {vdd} 10.1109u 0 10.1128u 0 10.1129u {vdd})
xbufrst   rst         rst_source   vbuf  0  sg13g2_buf_4
xbufa     ina         ina_source   vbuf  0  sg13g2_buf_4
xbufb     inb         inb_source   vbuf  0  sg13g2_buf_4

.include line_loads.sp

* ==== Time points during the forward waves ====================================
* The idle stretches run at a 1 ns step, which gave the same figures within
* 0.002 ps as a 200 ps step in 43 % of the time. Each source puts a
* breakpoint every 2 ps over the 1.5 ns after a forward edge, so every edge
* is resolved to well under the 0.14 ps (0.2 % of tau) that the figure needs.
vgrid1    grid1  0  pulse(0 1 2.1n 2p 2p 2p 8p 190)
vgrid2    grid2  0  pulse(0 1 6.7n 2p 2p 2p 8p 190)
vgrid3    grid3  0  pulse(0 1 108.8n 2p 2p 2p 8p 190)
vgrid4    grid4  0  pulse(0 1 10.1109u 2p 2p 2p 8p 190)
rgrid1    grid1  0  1k
rgrid2    grid2  0  1k
rgrid3    grid3  0  1k
rgrid4    grid4  0  1k

.control
set num_threads=1
save vdd e0 e6
tran 1p 10.1135u 0 1n
let half = v(vdd)[0] / 2

* mean tau of the six cells for the last three forward waves
foreach pulse 2 3 4
  meas tran first when v(e0)=half rise=$pulse
  meas tran last when v(e6)=half rise=$pulse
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
let highest = max(tau_short, max(tau_medium, tau_long))
let lowest = min(tau_short, min(tau_medium, tau_long))
let spread = 100 * (highest - lowest) / tau_short
echo "tau_idle_spread_pct = $&spread"
.endc

.end

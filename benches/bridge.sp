Korlith output stage with edges exactly 68 ps apart
* ============================================================================
* benches/bridge.sp    six branches, drivers and short into the pad load
* ============================================================================

.include supplies.sp
.include ../circuits/output_stage.sp

.param t0    = 1n
.param tau   = 68p
.param tedge = 100p
.param tback = 1.5n

.csparam vdrv    = {vdd_drv}

* ==== Supply decoupling =====================================================
xdecap1  vdd_drv  0  supply_decap
xdecap2  vdd_drv  0  supply_decap
xdecap3  vdd_drv  0  supply_decap
xdecap4  vdd_drv  0  supply_decap
xdecap5  vdd_drv  0  supply_decap

* ==== Rails =================================================================
xfilter1  vm1  rail1  0  rail_filter
xfilter2  vm2  rail2  0  rail_filter
xfilter3  vm3  rail3  0  rail_filter
xfilter4  vm4  rail4  0  rail_filter
xfilter5  vm5  rail5  0  rail_filter
xfilter6  vm6  rail6  0  rail_filter

* ==== Edges =================================================================
* Kit buffers with bench capacitors stand in for the balun outputs. A buf_1
* alone rises and falls faster than the balun and varies more with the load
* of each net, so each net carries the capacitor that gives the balun's
* 20-80 % edge on that net at typical in the whole circuit. Each source
* leads by the delay its buffer and capacitor add, so that E crosses 0.6 V
* exactly tau apart and EB crosses with it, as the balun's do. The forward
* wave raises E0 to E6 one tau apart, and the return wave takes them low in
* the same order.
vsrc_e0   src_e0   0  pwl(0 0      {t0-4.1p} 0      {t0-4.1p+tedge} {vdd} {t0-4.1p+tback} {vdd} {t0-4.1p+tback+tedge} 0)
vsrc_eb0  src_eb0  0  pwl(0 {vdd} {t0-10.4p} {vdd} {t0-10.4p+tedge} 0      {t0-10.4p+tback} 0      {t0-10.4p+tback+tedge} {vdd})
vsrc_e1   src_e1   0  pwl(0 0      {t0+1*tau-5.2p} 0      {t0+1*tau-5.2p+tedge} {vdd} {t0+1*tau-5.2p+tback} {vdd} {t0+1*tau-5.2p+tback+tedge} 0)
vsrc_eb1  src_eb1  0  pwl(0 {vdd} {t0+1*tau-15.1p} {vdd} {t0+1*tau-15.1p+tedge} 0      {t0+1*tau-15.1p+tback} 0      {t0+1*tau-15.1p+tback+tedge} {vdd})
vsrc_e2   src_e2   0  pwl(0 0      {t0+2*tau-10.6p} 0      {t0+2*tau-10.6p+tedge} {vdd} {t0+2*tau-10.6p+tback} {vdd} {t0+2*tau-10.6p+tback+tedge} 0)
vsrc_eb2  src_eb2  0  pwl(0 {vdd} {t0+2*tau-15.1p} {vdd} {t0+2*tau-15.1p+tedge} 0      {t0+2*tau-15.1p+tback} 0      {t0+2*tau-15.1p+tback+tedge} {vdd})
vsrc_e3   src_e3   0  pwl(0 0      {t0+3*tau-9.9p} 0      {t0+3*tau-9.9p+tedge} {vdd} {t0+3*tau-9.9p+tback} {vdd} {t0+3*tau-9.9p+tback+tedge} 0)
vsrc_eb3  src_eb3  0  pwl(0 {vdd} {t0+3*tau-14.7p} {vdd} {t0+3*tau-14.7p+tedge} 0      {t0+3*tau-14.7p+tback} 0      {t0+3*tau-14.7p+tback+tedge} {vdd})
vsrc_e4   src_e4   0  pwl(0 0      {t0+4*tau-9.6p} 0      {t0+4*tau-9.6p+tedge} {vdd} {t0+4*tau-9.6p+tback} {vdd} {t0+4*tau-9.6p+tback+tedge} 0)
vsrc_eb4  src_eb4  0  pwl(0 {vdd} {t0+4*tau-14.5p} {vdd} {t0+4*tau-14.5p+tedge} 0      {t0+4*tau-14.5p+tback} 0      {t0+4*tau-14.5p+tback+tedge} {vdd})
vsrc_e5   src_e5   0  pwl(0 0      {t0+5*tau-9.3p} 0      {t0+5*tau-9.3p+tedge} {vdd} {t0+5*tau-9.3p+tback} {vdd} {t0+5*tau-9.3p+tback+tedge} 0)
vsrc_eb5  src_eb5  0  pwl(0 {vdd} {t0+5*tau-11.8p} {vdd} {t0+5*tau-11.8p+tedge} 0      {t0+5*tau-11.8p+tback} 0      {t0+5*tau-11.8p+tback+tedge} {vdd})
vsrc_e6   src_e6   0  pwl(0 0      {t0+6*tau} 0      {t0+6*tau+tedge} {vdd} {t0+6*tau+tback} {vdd} {t0+6*tau+tback+tedge} 0)
vsrc_eb6  src_eb6  0  pwl(0 {vdd} {t0+6*tau-10.8p} {vdd} {t0+6*tau-10.8p+tedge} 0      {t0+6*tau-10.8p+tback} 0      {t0+6*tau-10.8p+tback+tedge} {vdd})

xbuf_e0   e0   src_e0   vdd  0  sg13g2_buf_1
xbuf_eb0  eb0  src_eb0  vdd  0  sg13g2_buf_1
xbuf_e1   e1   src_e1   vdd  0  sg13g2_buf_1
xbuf_eb1  eb1  src_eb1  vdd  0  sg13g2_buf_1
xbuf_e2   e2   src_e2   vdd  0  sg13g2_buf_1
xbuf_eb2  eb2  src_eb2  vdd  0  sg13g2_buf_1
xbuf_e3   e3   src_e3   vdd  0  sg13g2_buf_1
xbuf_eb3  eb3  src_eb3  vdd  0  sg13g2_buf_1
xbuf_e4   e4   src_e4   vdd  0  sg13g2_buf_1
xbuf_eb4  eb4  src_eb4  vdd  0  sg13g2_buf_1
xbuf_e5   e5   src_e5   vdd  0  sg13g2_buf_1
xbuf_eb5  eb5  src_eb5  vdd  0  sg13g2_buf_1
xbuf_e6   e6   src_e6   vdd  0  sg13g2_buf_1
xbuf_eb6  eb6  src_eb6  vdd  0  sg13g2_buf_1

cedge_e0   e0   0  4.6f    $ balun E0 rises in 106 ps
cedge_eb0  eb0  0  10f     $ balun EB0 falls in 103 ps
cedge_e1   e1   0  5f      $ balun E1 rises in 106 ps
cedge_eb1  eb1  0  12.4f   $ balun EB1 falls in 88 ps
cedge_e2   e2   0  7f      $ balun E2 rises in 96 ps
cedge_eb2  eb2  0  12.5f   $ balun EB2 falls in 88 ps
cedge_e3   e3   0  6.75f   $ balun E3 rises in 96 ps
cedge_eb3  eb3  0  12.4f   $ balun EB3 falls in 88 ps
cedge_e4   e4   0  6.45f   $ balun E4 rises in 95 ps
cedge_eb4  eb4  0  12.4f   $ balun EB4 falls in 87 ps
cedge_e5   e5   0  6.2f    $ balun E5 rises in 94 ps
cedge_eb5  eb5  0  11.3f   $ balun EB5 falls in 94 ps
cedge_e6   e6   0  3.15f   $ balun E6 rises in 101 ps
cedge_eb6  eb6  0  11.1f   $ balun EB6 falls in 90 ps

* ==== Output stage ==========================================================
xstage  e0 e1 e2 e3 e4 e5 e6 eb0 eb1 eb2 eb3 eb4 eb5 eb6
+       rail1 rail2 rail3 rail4 rail5 rail6 outp outn vdd_drv 0 output_stage

* ==== Pads, bond wires and antenna ==========================================
cpadp   outp       0          100f
rbondp  outp       bondp      0.15
lbondp  bondp      boardp     0.6n
cbrdp   boardp     0          100f

cpadn   outn       0          100f
rbondn  outn       bondn      0.15
lbondn  bondn      boardn     0.6n
cbrdn   boardn     0          100f

rant    boardp     boardn     50

.control
set num_threads=1
save v(boardp) v(boardn) v(drv_board) i(vvdd_drv) v(vdd_drv) v(rail3)
+ v(vm1_board) v(vm2_board) v(vm3_board) v(vm4_board) v(vm5_board) v(vm6_board)
+ i(vrail1) i(vrail2) i(vrail3) i(vrail4) i(vrail5) i(vrail6)
+ v(e0) v(e1) v(e2) v(e3) v(e4) v(e5) v(e6) v(eb0) v(eb1) v(eb2) v(eb3) v(eb4) v(eb5) v(eb6)
+ v(xstage.ebs0) v(xstage.ebs1) v(xstage.ebs2) v(xstage.ebs3) v(xstage.ebs4) v(xstage.ebs5)
+ v(xstage.es0) v(xstage.es1) v(xstage.es2) v(xstage.es3) v(xstage.es4) v(xstage.es5) v(xstage.es6)
+ v(xstage.ep1) v(xstage.ep2) v(xstage.ep3) v(xstage.ep4) v(xstage.ep5) v(xstage.ep6)
+ v(xstage.epn2) v(xstage.epn3) v(xstage.epn4) v(xstage.epn5)
tran 1p 7n 0 2p

let half = 0.5 * vdrv

* ==== Energy per pulse, return wave included ================================
let p_stage = v(drv_board) * i(vvdd_drv)
let p_rails = v(vm1_board) * i(vrail1) + v(vm2_board) * i(vrail2) + v(vm3_board) * i(vrail3)
let p_rails = p_rails + v(vm4_board) * i(vrail4) + v(vm5_board) * i(vrail5) + v(vm6_board) * i(vrail6)
let e_drv = -1e12 * integ(p_stage)
let e_rails = -1e12 * integ(p_rails)
let value = e_drv[length(e_drv) - 1]
echo "e_stage_drv_pj = $&value"
let total = value
let value = e_rails[length(e_rails) - 1]
echo "e_stage_rails_pj = $&value"
let total = total + value
echo "e_stage_pj = $&total"

* ==== Supply droop ==========================================================
meas tran drv_low min v(vdd_drv) from=1n to=2.2n
let value = 100 * (1 - drv_low / vdrv)
echo "vdd_drv_droop_pct = $&value"
meas tran rail_low min v(rail3) from=1n to=2.2n
let value = 100 * (1 - rail_low / v(rail3)[0])
echo "rail3_droop_pct = $&value"

* ==== Start edges at the pulse gates ========================================
* Each start chain is timed from its own balun edge.
let skew_min = 1
let skew_max = 0
foreach k 0 1 2 3 4 5
  meas tran te_$k when v(e$k)=$&half rise=1
  meas tran teb_$k when v(eb$k)=$&half fall=1
  meas tran tebs_$k when v(xstage.ebs$k)=$&half fall=1
  meas tran tes_$k when v(xstage.es$k)=$&half rise=1
  let delay = tebs_$k - te_$k
  if delay > skew_max
    let skew_max = delay
  end
  if delay < skew_min
    let skew_min = delay
  end
  let delay = tes_$k - teb_$k
  if delay > skew_max
    let skew_max = delay
  end
  if delay < skew_min
    let skew_min = delay
  end
end
let value = 1e12 * (skew_max - skew_min)
echo "start_skew_ps = $&value"

* ==== Windows at the switch gates ===========================================
* The sixth window ends when the short stage's gate rises.
foreach n 1 2 3 4 5 6
  meas tran tep_$n when v(xstage.ep$n)=$&half rise=1
  meas tran tepf_$n when v(xstage.ep$n)=$&half fall=1
  meas tran peak_ep_$n max v(xstage.ep$n)
end
meas tran tep_7 when v(xstage.es6)=$&half rise=1
foreach n 1 2 3 4 5 6
  let m = $n + 1
  let value = 1e12 * (tepf_$n - tep_{$&m})
  echo "overlap{$n}_ps = $&value"
end
let tau_min = 1e6
let tau_max = 0
let tau_sum = 0
foreach n 1 2 3 4 5 6
  let m = $n + 1
  let width = 1e12 * (tep_{$&m} - tep_$n)
  echo "tau{$n}_ps = $&width"
  let tau_sum = tau_sum + width
  if width > tau_max
    let tau_max = width
  end
  if width < tau_min
    let tau_min = width
  end
  let value = 100 * peak_ep_$n / vdrv
  echo "ep{$n}_peak_pct = $&value"
end
let value = 100 * (tau_max - tau_min) / (tau_sum / 6)
echo "tau_spread_pct = $&value"

* No gate may open again on the return wave
let from = tep_7 + 300p
let back = 0
foreach n 1 2 3 4 5 6
  meas tran ep_back_$n max v(xstage.ep$n) from=$&from to=6.9n
  let value = ep_back_$n
  if value > back
    let back = value
  end
end
let value = 100 * back / vdrv
echo "ep_return_pct = $&value"

* EP and EPN of the branches with a PMOS switch. The kit buffers raise E
* several ps after they drop EB, so each start is referred to its own edge.
let skew_edges = 0
foreach k 0 1 2 3 4 5
  let skew = 1e12 * abs(te_$k - teb_$k)
  if skew > skew_edges
    let skew_edges = skew
  end
end
echo "source_edge_skew_ps = $&skew_edges"
let skew_start = 0
let skew_stop = 0
foreach n 2 3 4 5
  meas tran tepn_$n when v(xstage.epn$n)=$&half fall=1
  meas tran tepnr_$n when v(xstage.epn$n)=$&half rise=1
  let m = $n - 1
  let skew = 1e12 * abs(tep_$n - te_{$&m} - tepn_$n + teb_{$&m})
  if skew > skew_start
    let skew_start = skew
  end
  let skew = 1e12 * abs(tepf_$n - tepnr_$n)
  if skew > skew_stop
    let skew_stop = skew
  end
end
echo "ep_epn_skew_start_ps = $&skew_start"
echo "ep_epn_skew_stop_ps = $&skew_stop"

* ==== Lobes =================================================================
* Each lobe is read inside its own window, shifted by the output network.
let vant = v(boardp) - v(boardn)
let shift = 20p
let peak = 0
foreach n 1 2 3 4 5 6
  let m = $n + 1
  let from = tep_$n + shift
  let to = tep_{$&m} + shift
  meas tran hi_$n max vant from=$&from to=$&to
  meas tran lo_$n min vant from=$&from to=$&to
end
let lobe1 = hi_1
let lobe2 = lo_2
let lobe3 = hi_3
let lobe4 = lo_4
let lobe5 = hi_5
let lobe6 = lo_6
foreach n 1 2 3 4 5 6
  let value = lobe$n
  echo "lobe{$n}_v = $&value"
  if abs(value) > peak
    let peak = abs(value)
  end
end

* Residue from the end of the sixth window through the return wave
let vabs = abs(vant)
let from = tep_7 + 300p
meas tran residue max vabs from=$&from to=6.9n
let value = 100 * residue / peak
echo "after_pulse_pct = $&value"

* ==== Capture for the spectrum ==============================================
linearize vant
wrdata antenna.txt vant
.endc

.end

Korlith bridge branch with its edge drivers and pulse gate
* ============================================================================
* benches/branch.sp    one branch per rail value, drivers and pad load
* ============================================================================

.include supplies.sp

.param t0    = 300p
.param tau   = 68p
.param tedge = 100p
.param tback = 1.5n
.param tseg  = 3.5n

.csparam vdrv     = {vdd_drv}
.csparam t_start  = {t0}
.csparam t_back   = {tback}
.csparam t_seg    = {tseg}

* The three branches fire one after another, each in a segment of its own,
* so that every energy figure is read from the shared supplies alone.

* ==== Supply decoupling =====================================================
xdecap1  vdd_drv  0  supply_decap
xdecap2  vdd_drv  0  supply_decap
xdecap3  vdd_drv  0  supply_decap
xdecap4  vdd_drv  0  supply_decap
xdecap5  vdd_drv  0  supply_decap

* ============================================================================
* Branch on the top rail
* ============================================================================

* ==== Rail ==================================================================
xfilter_high  vm3  rail_high  0  rail_filter
crail_high    rail_high  0  1f  $ raised to 1 uF in the admittance runs only

* ==== Edges =================================================================
* Kit buffers stand in for the balun outputs E(n-1), EB(n-1), E(n), EB(n).
vstart_high   src_start_high   0  dc 0      pwl(0 0      {t0} 0      {t0+tedge} {vdd} {t0+tback} {vdd} {t0+tback+tedge} 0)
vstartb_high  src_startb_high  0  dc {vdd} pwl(0 {vdd} {t0} {vdd} {t0+tedge} 0      {t0+tback} 0      {t0+tback+tedge} {vdd})
vstop_high    src_stop_high    0  dc 0      pwl(0 0      {t0+tau} 0      {t0+tau+tedge} {vdd} {t0+tau+tback} {vdd} {t0+tau+tback+tedge} 0)
vstopb_high   src_stopb_high   0  dc {vdd} pwl(0 {vdd} {t0+tau} {vdd} {t0+tau+tedge} 0      {t0+tau+tback} 0      {t0+tau+tback+tedge} {vdd})

xbstart_high  e_a_high   src_start_high   vdd  0  sg13g2_buf_4
xbstartb_high eb_a_high  src_startb_high  vdd  0  sg13g2_buf_4
xbstop_high   e_b_high   src_stop_high    vdd  0  sg13g2_buf_4
xbstopb_high  eb_b_high  src_stopb_high   vdd  0  sg13g2_buf_4

* ==== Edge drivers and pulse gate ===========================================
* Sizes as in the output stage, branch 3
xdrive_ebs_high  e_a_high   eb_start_high  vdd_drv  0  edge_driver n_stage2=15.25 p_stage2=5.5   n_stage3=22.75 p_stage3=9.75
xdrive_es_high   eb_a_high  e_start_high   vdd_drv  0  edge_driver n_stage2=6.5   p_stage2=23.25 n_stage3=8.25  p_stage3=29.25
xdrive_ed_high   eb_b_high  e_stop_high    vdd_drv  0  edge_driver n_stage2=8.75  p_stage2=29    n_stage3=14    p_stage3=50
xdrive_ebd_high  e_b_high   eb_stop_high   vdd_drv  0  edge_driver n_stage2=20    p_stage2=12.75 n_stage3=47.5  p_stage3=20.5
xgate_high  e_start_high  eb_start_high  e_stop_high  eb_stop_high  ep_high  epn_high  vdd_drv  0  pulse_gate ep_up=28 ep_down=41 epn_down=55 epn_up=32

cwire_ebs_high  eb_start_high  0  20f  $ estimate, driver to pulse gate
cwire_es_high   e_start_high   0  20f  $ estimate, driver to pulse gate
cwire_ed_high   e_stop_high    0  20f  $ estimate, driver to pulse gate
cwire_ebd_high  eb_stop_high   0  20f  $ estimate, driver to pulse gate
cwire_ep_high   ep_high        0  10f  $ estimate, pulse gate beside the switches
cwire_epn_high  epn_high       0  10f  $ estimate, pulse gate beside the switches

* ==== Branch ================================================================
xbranch_high  ep_high  epn_high  rail_high  pin_a_high  pin_b_high  0  bridge_branch_high

* Zero-volt sources read the current into the branch for its admittance.
vsense_a_high  outa_high  pin_a_high  0
vsense_b_high  outb_high  pin_b_high  0
iprobe_a_high  0  outa_high  dc 0 ac 1
iprobe_b_high  0  outb_high  dc 0 ac 1
cwire_a_high   outa_high  0  20f  $ estimate, bridge to pad
cwire_b_high   outb_high  0  20f  $ estimate, bridge to pad

* ==== Pads, bond wires and antenna ==========================================
cpada_high   outa_high   0          100f
rbonda_high  outa_high   bonda_high  0.15
lbonda_high  bonda_high  boarda_high 0.6n
cbrda_high   boarda_high 0          100f
cpadb_high   outb_high   0          100f
rbondb_high  outb_high   bondb_high  0.15
lbondb_high  bondb_high  boardb_high 0.6n
cbrdb_high   boardb_high 0          100f
rant_high    boarda_high boardb_high 50

* ============================================================================
* Branch on a mid rail
* ============================================================================

* ==== Rail ==================================================================
xfilter_mid  vm2  rail_mid  0  rail_filter
crail_mid    rail_mid  0  1f  $ raised to 1 uF in the admittance runs only

* ==== Edges =================================================================
* Kit buffers stand in for the balun outputs E(n-1), EB(n-1), E(n), EB(n).
vstart_mid   src_start_mid   0  dc 0      pwl(0 0      {t0+1*tseg} 0      {t0+1*tseg+tedge} {vdd} {t0+1*tseg+tback} {vdd} {t0+1*tseg+tback+tedge} 0)
vstartb_mid  src_startb_mid  0  dc {vdd} pwl(0 {vdd} {t0+1*tseg} {vdd} {t0+1*tseg+tedge} 0      {t0+1*tseg+tback} 0      {t0+1*tseg+tback+tedge} {vdd})
vstop_mid    src_stop_mid    0  dc 0      pwl(0 0      {t0+1*tseg+tau} 0      {t0+1*tseg+tau+tedge} {vdd} {t0+1*tseg+tau+tback} {vdd} {t0+1*tseg+tau+tback+tedge} 0)
vstopb_mid   src_stopb_mid   0  dc {vdd} pwl(0 {vdd} {t0+1*tseg+tau} {vdd} {t0+1*tseg+tau+tedge} 0      {t0+1*tseg+tau+tback} 0      {t0+1*tseg+tau+tback+tedge} {vdd})

xbstart_mid  e_a_mid   src_start_mid   vdd  0  sg13g2_buf_4
xbstartb_mid eb_a_mid  src_startb_mid  vdd  0  sg13g2_buf_4
xbstop_mid   e_b_mid   src_stop_mid    vdd  0  sg13g2_buf_4
xbstopb_mid  eb_b_mid  src_stopb_mid   vdd  0  sg13g2_buf_4

* ==== Edge drivers and pulse gate ===========================================
* Sizes as in the output stage, branch 2
xdrive_ebs_mid  e_a_mid   eb_start_mid  vdd_drv  0  edge_driver n_stage2=12.4  p_stage2=20    n_stage3=66.75 p_stage3=28.75
xdrive_es_mid   eb_a_mid  e_start_mid   vdd_drv  0  edge_driver n_stage2=8.75  p_stage2=24    n_stage3=10.75 p_stage3=39
xdrive_ed_mid   eb_b_mid  e_stop_mid    vdd_drv  0  edge_driver n_stage2=17.25 p_stage2=21    n_stage3=32.5  p_stage3=117.25
xdrive_ebd_mid  e_b_mid   eb_stop_mid   vdd_drv  0  edge_driver n_stage2=18.75 p_stage2=17.75 n_stage3=66.5  p_stage3=28.5
xgate_mid  e_start_mid  eb_start_mid  e_stop_mid  eb_stop_mid  ep_mid  epn_mid  vdd_drv  0  pulse_gate ep_up=83 ep_down=62 epn_down=74 epn_up=46

cwire_ebs_mid  eb_start_mid  0  20f  $ estimate, driver to pulse gate
cwire_es_mid   e_start_mid   0  20f  $ estimate, driver to pulse gate
cwire_ed_mid   e_stop_mid    0  20f  $ estimate, driver to pulse gate
cwire_ebd_mid  eb_stop_mid   0  20f  $ estimate, driver to pulse gate
cwire_ep_mid   ep_mid        0  10f  $ estimate, pulse gate beside the switches
cwire_epn_mid  epn_mid       0  10f  $ estimate, pulse gate beside the switches

* ==== Branch ================================================================
xbranch_mid  ep_mid  epn_mid  rail_mid  pin_a_mid  pin_b_mid  0  bridge_branch_mid

* Zero-volt sources read the current into the branch for its admittance.
vsense_a_mid  outa_mid  pin_a_mid  0
vsense_b_mid  outb_mid  pin_b_mid  0
iprobe_a_mid  0  outa_mid  dc 0 ac 1
iprobe_b_mid  0  outb_mid  dc 0 ac 1
cwire_a_mid   outa_mid  0  20f  $ estimate, bridge to pad
cwire_b_mid   outb_mid  0  20f  $ estimate, bridge to pad

* ==== Pads, bond wires and antenna ==========================================
cpada_mid   outa_mid   0          100f
rbonda_mid  outa_mid   bonda_mid  0.15
lbonda_mid  bonda_mid  boarda_mid 0.6n
cbrda_mid   boarda_mid 0          100f
cpadb_mid   outb_mid   0          100f
rbondb_mid  outb_mid   bondb_mid  0.15
lbondb_mid  bondb_mid  boardb_mid 0.6n
cbrdb_mid   boardb_mid 0          100f
rant_mid    boarda_mid boardb_mid 50

* ============================================================================
* Branch on a low rail
* ============================================================================

* ==== Rail ==================================================================
xfilter_low  vm1  rail_low  0  rail_filter
crail_low    rail_low  0  1f  $ raised to 1 uF in the admittance runs only

* ==== Edges =================================================================
* Kit buffers stand in for the balun outputs E(n-1), EB(n-1), E(n), EB(n).
vstart_low   src_start_low   0  dc 0      pwl(0 0      {t0+2*tseg} 0      {t0+2*tseg+tedge} {vdd} {t0+2*tseg+tback} {vdd} {t0+2*tseg+tback+tedge} 0)
vstartb_low  src_startb_low  0  dc {vdd} pwl(0 {vdd} {t0+2*tseg} {vdd} {t0+2*tseg+tedge} 0      {t0+2*tseg+tback} 0      {t0+2*tseg+tback+tedge} {vdd})
vstop_low    src_stop_low    0  dc 0      pwl(0 0      {t0+2*tseg+tau} 0      {t0+2*tseg+tau+tedge} {vdd} {t0+2*tseg+tau+tback} {vdd} {t0+2*tseg+tau+tback+tedge} 0)
vstopb_low   src_stopb_low   0  dc {vdd} pwl(0 {vdd} {t0+2*tseg+tau} {vdd} {t0+2*tseg+tau+tedge} 0      {t0+2*tseg+tau+tback} 0      {t0+2*tseg+tau+tback+tedge} {vdd})

xbstart_low  e_a_low   src_start_low   vdd  0  sg13g2_buf_4
xbstartb_low eb_a_low  src_startb_low  vdd  0  sg13g2_buf_4
xbstop_low   e_b_low   src_stop_low    vdd  0  sg13g2_buf_4
xbstopb_low  eb_b_low  src_stopb_low   vdd  0  sg13g2_buf_4

* ==== Edge drivers and pulse gate ===========================================
* Sizes as in the output stage, branch 6
xdrive_ebs_low  e_a_low   eb_start_low  vdd_drv  0  edge_driver n_stage2=10.55 p_stage2=4     n_stage3=17.25 p_stage3=7.5
xdrive_es_low   eb_a_low  e_start_low   vdd_drv  0  edge_driver n_stage2=0.5   p_stage2=0.5   n_stage3=0.5   p_stage3=1.5
xdrive_ed_low   eb_b_low  e_stop_low    vdd_drv  0  edge_driver n_stage2=6.75  p_stage2=26.5  n_stage3=10.5  p_stage3=37.5
xdrive_ebd_low  e_b_low   eb_stop_low   vdd_drv  0  edge_driver n_stage2=0.5   p_stage2=0.5   n_stage3=1.25  p_stage3=0.5
xgate_low  e_start_low  eb_start_low  e_stop_low  eb_stop_low  ep_low  epn_low  vdd_drv  0  pulse_gate ep_up=21 ep_down=31 epn_down=1 epn_up=1

cwire_ebs_low  eb_start_low  0  20f  $ estimate, driver to pulse gate
cwire_es_low   e_start_low   0  20f  $ estimate, driver to pulse gate
cwire_ed_low   e_stop_low    0  20f  $ estimate, driver to pulse gate
cwire_ebd_low  eb_stop_low   0  20f  $ estimate, driver to pulse gate
cwire_ep_low   ep_low        0  10f  $ estimate, pulse gate beside the switches
cwire_epn_low  epn_low       0  10f  $ estimate, pulse gate beside the switches

* ==== Branch ================================================================
xbranch_low  ep_low  epn_low  rail_low  pin_a_low  pin_b_low  0  bridge_branch_low

* Zero-volt sources read the current into the branch for its admittance.
vsense_a_low  outa_low  pin_a_low  0
vsense_b_low  outb_low  pin_b_low  0
iprobe_a_low  0  outa_low  dc 0 ac 1
iprobe_b_low  0  outb_low  dc 0 ac 1
cwire_a_low   outa_low  0  20f  $ estimate, bridge to pad
cwire_b_low   outb_low  0  20f  $ estimate, bridge to pad

* ==== Pads, bond wires and antenna ==========================================
cpada_low   outa_low   0          100f
rbonda_low  outa_low   bonda_low  0.15
lbonda_low  bonda_low  boarda_low 0.6n
cbrda_low   boarda_low 0          100f
cpadb_low   outb_low   0          100f
rbondb_low  outb_low   bondb_low  0.15
lbondb_low  bondb_low  boardb_low 0.6n
cbrdb_low   boardb_low 0          100f
rant_low    boarda_low boardb_low 50

.control
set num_threads=1
save v(drv_board) i(vvdd_drv) v(vm1_board) v(vm2_board) v(vm3_board) i(vrail1) i(vrail2) i(vrail3)
+ v(ep_high) v(epn_high) v(boarda_high) v(boardb_high) v(rail_high) v(outa_high) v(outb_high) i(vsense_a_high) i(vsense_b_high) v(e_a_high) v(eb_a_high)
+ v(ep_mid) v(epn_mid) v(boarda_mid) v(boardb_mid) v(rail_mid) v(outa_mid) v(outb_mid) i(vsense_a_mid) i(vsense_b_mid) v(e_a_mid) v(eb_a_mid)
+ v(ep_low) v(epn_low) v(boarda_low) v(boardb_low) v(rail_low) v(outa_low) v(outb_low) i(vsense_a_low) i(vsense_b_low) v(e_a_low) v(eb_a_low)

* ==== Pulses ================================================================
tran 0.5p 10.5n 0 1p

let lo   = 0.1 * vdrv
let half = 0.5 * vdrv
let hi   = 0.9 * vdrv
let e_drv   = -1e12 * integ(v(drv_board) * i(vvdd_drv))
let e_rail1 = -1e12 * integ(v(vm1_board) * i(vrail1))
let e_rail2 = -1e12 * integ(v(vm2_board) * i(vrail2))
let e_rail3 = -1e12 * integ(v(vm3_board) * i(vrail3))
let vd_high = v(boarda_high) - v(boardb_high)
let vd_mid  = v(boarda_mid) - v(boardb_mid)
let vd_low  = v(boarda_low) - v(boardb_low)
let e_rail_high = e_rail3
let e_rail_mid  = e_rail2
let e_rail_low  = e_rail1
let vrail_high = vm_high
let vrail_mid  = vm_mid
let vrail_low  = vm_low

let seg = 0
let share_max = 0
let share_min = 1e3
let e_drv_sum = 0
foreach b high mid low
  let ts = t_start + seg * t_seg
  let tr = ts + t_back
  let tq = ts + t_seg - 10p
  let te = tr - 10p

  * gate ramps, widths and skew
  meas tran ep_peak_$b max v(ep_$b) from=$&ts to=$&te
  let value = 100 * ep_peak_$b / vdrv
  echo "ep_peak_{$b}_pct = $&value"
  meas tran ep_r10_$b  when v(ep_$b)=$&lo   rise=1
  meas tran ep_r50_$b  when v(ep_$b)=$&half rise=1
  meas tran ep_r90_$b  when v(ep_$b)=$&hi   rise=1
  meas tran ep_f90_$b  when v(ep_$b)=$&hi   fall=1
  meas tran ep_f50_$b  when v(ep_$b)=$&half fall=1
  meas tran ep_f10_$b  when v(ep_$b)=$&lo   fall=1
  meas tran ep_back_$b max v(ep_$b) from=$&tr to=$&tq
  let value = 1e12 * (ep_r90_$b - ep_r10_$b)
  echo "ep_rise_{$b}_ps = $&value"
  let value = 1e12 * (ep_f10_$b - ep_f90_$b)
  echo "ep_fall_{$b}_ps = $&value"
  let value = 1e12 * (ep_f50_$b - ep_r50_$b)
  echo "ep_width_{$b}_ps = $&value"
  let value = 1e12 * (ep_f90_$b - ep_r90_$b)
  echo "ep_top_{$b}_ps = $&value"
  let value = 100 * ep_back_$b / vdrv
  echo "ep_return_{$b}_pct = $&value"

  * the low-rail branch has no PMOS, so its EPN drives nothing
  if seg < 2
    meas tran epn_floor_$b min v(epn_$b) from=$&ts to=$&te
    let value = 100 * epn_floor_$b / vdrv
    echo "epn_floor_{$b}_pct = $&value"
    meas tran epn_f90_$b when v(epn_$b)=$&hi   fall=1
    meas tran epn_f50_$b when v(epn_$b)=$&half fall=1
    meas tran epn_f10_$b when v(epn_$b)=$&lo   fall=1
    meas tran epn_r10_$b when v(epn_$b)=$&lo   rise=1
    meas tran epn_r50_$b when v(epn_$b)=$&half rise=1
    meas tran epn_r90_$b when v(epn_$b)=$&hi   rise=1
    let value = 1e12 * (epn_f10_$b - epn_f90_$b)
    echo "epn_fall_{$b}_ps = $&value"
    let value = 1e12 * (epn_r90_$b - epn_r10_$b)
    echo "epn_rise_{$b}_ps = $&value"
    let value = 1e12 * (epn_r50_$b - epn_f50_$b)
    echo "epn_width_{$b}_ps = $&value"
    let value = 1e12 * (epn_r10_$b - epn_f10_$b)
    echo "epn_bottom_{$b}_ps = $&value"
    * the kit buffers raise E several ps after they drop EB, so the start is
    * referred to its own edge
    meas tran te_$b when v(e_a_$b)=$&half rise=1
    meas tran teb_$b when v(eb_a_$b)=$&half fall=1
    let value = 1e12 * abs(ep_r50_$b - te_$b - epn_f50_$b + teb_$b)
    echo "skew_start_{$b}_ps = $&value"
    let value = 1e12 * abs(ep_f50_$b - epn_r50_$b)
    echo "skew_stop_{$b}_ps = $&value"
  end

  * lobe per rail volt and what is left after it
  meas tran lobe_$b max vd_$b from=$&ts to=$&te
  meas tran lobe_at_$b max_at vd_$b from=$&ts to=$&te
  let tafter = lobe_at_$b + 200p
  let vd_abs_$b = abs(vd_$b)
  meas tran after_$b max vd_abs_$b from=$&tafter to=$&te
  let value = lobe_$b
  echo "lobe_{$b}_v = $&value"
  let value = 100 * after_$b / lobe_$b
  echo "after_{$b}_pct = $&value"
  let share = 100 * lobe_$b / vrail_$b
  echo "lobe_share_{$b}_pct = $&share"
  if share > share_max
    let share_max = share
  end
  if share < share_min
    let share_min = share
  end

  * energy of the segment, return edges included
  let tend = ts + t_seg - t_start - 1p
  let tbegin = ts - t_start
  meas tran ed_a_$b find e_drv at=$&tbegin
  meas tran ed_b_$b find e_drv at=$&tend
  meas tran er_a_$b find e_rail_$b at=$&tbegin
  meas tran er_b_$b find e_rail_$b at=$&tend
  let value = ed_b_$b - ed_a_$b
  let e_drv_sum = e_drv_sum + value
  echo "e_drv_{$b}_pj = $&value"
  let value = er_b_$b - er_a_$b
  echo "e_rail_{$b}_pj = $&value"
  let seg = seg + 1
end
let spread = 100 * (share_max - share_min) / share_min
echo "lobe_share_spread_pct = $&spread"
echo "e_drv_three_pj = $&e_drv_sum"

* ==== On resistance =========================================================
* Each window is held open. The pin is raised by the drop across the rail
* filter, so each rail sits at its nominal value.
foreach b high mid low
  alter vstart_$b  dc = $&vdrv
  alter vstartb_$b dc = 0
end
set set1 = "$&vm_low"
set set2 = "$&vm_mid"
set set3 = "$&vm_high"
repeat 5
  alter vrail1 dc = $set1
  alter vrail2 dc = $set2
  alter vrail3 dc = $set3
  op
  let value = $set1 * vm_low / v(rail_low)
  set set1 = "$&value"
  let value = $set2 * vm_mid / v(rail_mid)
  set set2 = "$&value"
  let value = $set3 * vm_high / v(rail_high)
  set set3 = "$&value"
end
foreach b high mid low
  let value = (v(rail_$b) - v(outa_$b) + v(outb_$b)) / ((v(boarda_$b) - v(boardb_$b)) / 50)
  echo "r_branch_{$b}_ohm = $&value"
end

* ==== Switch capacitance ====================================================
* The admittance into each branch pin at 7 GHz, with every rail held as an
* ac ground, before, during and after the window.
foreach b high mid low
  alter crail_$b = 1u
end

* before
foreach b high mid low
  alter vstart_$b  dc = 0
  alter vstartb_$b dc = $&vdrv
end
ac lin 1 7e9 7e9
foreach b high mid low
  let ca_$b = 1e15 * imag(i(vsense_a_$b) / v(outa_$b)) / (2 * pi * 7e9)
  let cb_$b = 1e15 * imag(i(vsense_b_$b) / v(outb_$b)) / (2 * pi * 7e9)
  let value = ca_$b
  echo "c_outa_{$b}_before_ff = $&value"
  set ca_before_$b = "$&value"
  let value = cb_$b
  echo "c_outb_{$b}_before_ff = $&value"
  set cb_before_$b = "$&value"
end

* during
foreach b high mid low
  alter vstart_$b  dc = $&vdrv
  alter vstartb_$b dc = 0
end
ac lin 1 7e9 7e9
foreach b high mid low
  let ca_$b = 1e15 * imag(i(vsense_a_$b) / v(outa_$b)) / (2 * pi * 7e9)
  let cb_$b = 1e15 * imag(i(vsense_b_$b) / v(outb_$b)) / (2 * pi * 7e9)
  let value = ca_$b
  echo "c_outa_{$b}_during_ff = $&value"
  set ca_during_$b = "$&value"
  let value = cb_$b
  echo "c_outb_{$b}_during_ff = $&value"
  set cb_during_$b = "$&value"
end

* after
foreach b high mid low
  alter vstop_$b   dc = $&vdrv
  alter vstopb_$b  dc = 0
end
ac lin 1 7e9 7e9
foreach b high mid low
  let ca_$b = 1e15 * imag(i(vsense_a_$b) / v(outa_$b)) / (2 * pi * 7e9)
  let cb_$b = 1e15 * imag(i(vsense_b_$b) / v(outb_$b)) / (2 * pi * 7e9)
  let value = ca_$b
  echo "c_outa_{$b}_after_ff = $&value"
  set ca_after_$b = "$&value"
  let value = cb_$b
  echo "c_outb_{$b}_after_ff = $&value"
  set cb_after_$b = "$&value"
end

* largest change from the idle value
let idle = $ca_before_high
let change = abs($ca_during_high - idle)
let later = abs($ca_after_high - idle)
if later > change
  let change = later
end
let value = 100 * change / idle
echo "c_outa_high_change_pct = $&value"
let idle = $cb_before_high
let change = abs($cb_during_high - idle)
let later = abs($cb_after_high - idle)
if later > change
  let change = later
end
let value = 100 * change / idle
echo "c_outb_high_change_pct = $&value"
let idle = $ca_before_mid
let change = abs($ca_during_mid - idle)
let later = abs($ca_after_mid - idle)
if later > change
  let change = later
end
let value = 100 * change / idle
echo "c_outa_mid_change_pct = $&value"
let idle = $cb_before_mid
let change = abs($cb_during_mid - idle)
let later = abs($cb_after_mid - idle)
if later > change
  let change = later
end
let value = 100 * change / idle
echo "c_outb_mid_change_pct = $&value"
let idle = $ca_before_low
let change = abs($ca_during_low - idle)
let later = abs($ca_after_low - idle)
if later > change
  let change = later
end
let value = 100 * change / idle
echo "c_outa_low_change_pct = $&value"
let idle = $cb_before_low
let change = abs($cb_during_low - idle)
let later = abs($cb_after_low - idle)
if later > change
  let change = later
end
let value = 100 * change / idle
echo "c_outb_low_change_pct = $&value"
.endc

.end

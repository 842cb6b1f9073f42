Korlith bridge branch with its edge drivers
* ============================================================================
* benches/branch.sp    one bridge branch, its drivers and the pad load
* ============================================================================

.param vrail = 1.0
.param t0    = 300p
.param tau   = 68p
.param tedge = 100p
.param tback = 1.5n

.csparam t_pulse = {t0}
.csparam t_back  = {t0+tback}

* ==== vdd_drv supply ========================================================
vdrv    drv_board  0          {vdd_drv}
cdrvb   drv_board  drv_esr    100n
rdrvb   drv_esr    0          0.1
rdrvw   drv_board  drv_wire   0.1
ldrvw   drv_wire   drv_meter  1n
vidrv   drv_meter  vdd_drv    0

* The macro carries three instances. Each forward edge pair draws from all of
* them at once, so the bench keeps the full set for one branch.
xdecap1 vdd_drv    0          supply_decap
xdecap2 vdd_drv    0          supply_decap
xdecap3 vdd_drv    0          supply_decap

* ==== Magnitude rail ========================================================
vm      vm_board   0          {vrail}
cvmb    vm_board   vm_esr     100n
rvmb    vm_esr     0          0.1
rvmw    vm_board   vm_wire    0.1
lvmw    vm_wire    vm_meter   1n
vivm    vm_meter   vm         0

xfilter vm         rail_cap   0          rail_filter
virail  rail_cap   rail       0

* ==== Edge sources ==========================================================
* The dc values turn the branch on for the operating point of r_branch_ohm.
* The transient starts from the idle state and returns each edge 1.5 ns after
* it went, in the order of a rippling reset, so the residue 1 ns after the
* lobe is read before the return reaches the bridge.
vdd     vdd        0          {vdd}
vsa     src_start  0  dc {vdd} pwl(0 0     {t0}     0     {t0+tedge}     {vdd} {t0+tback}     {vdd} {t0+tback+tedge}     0)
vsab    src_startb 0  dc 0     pwl(0 {vdd} {t0}     {vdd} {t0+tedge}     0     {t0+tback}     0     {t0+tback+tedge}     {vdd})
vso     src_stop   0  dc 0     pwl(0 0     {t0+tau} 0     {t0+tau+tedge} {vdd} {t0+tau+tback} {vdd} {t0+tau+tback+tedge} 0)
vsob    src_stopb  0  dc {vdd} pwl(0 {vdd} {t0+tau} {vdd} {t0+tau+tedge} 0     {t0+tau+tback} 0     {t0+tau+tback+tedge} {vdd})

* Kit buffers stand in for the balun outputs
xbsa    bal_start  src_start  vdd  0  sg13g2_buf_4
xbsab   bal_startb src_startb vdd  0  sg13g2_buf_4
xbso    bal_stop   src_stop   vdd  0  sg13g2_buf_4
xbsob   bal_stopb  src_stopb  vdd  0  sg13g2_buf_4

* ==== Edge drivers ==========================================================
xdsa    bal_start  start      vdd_drv  0  edge_driver
xdsab   bal_startb startb     vdd_drv  0  edge_driver
xdso    bal_stop   stop       vdd_drv  0  edge_driver
xdsob   bal_stopb  stopb      vdd_drv  0  edge_driver

* ==== Bridge ================================================================
xbranch start  startb stop  stopb  rail  outp  outn  vdd_drv  0  bridge_branch

* In the macro E(n-1) also stops branch n-1 and E(n) starts branch n+1. With
* its rail at vss this load is a little light, because the PMOS channels never
* form (about 3 % less driver energy than with a live rail).
xneigh  stop   stopb  start startb 0     0     0     vdd_drv  0  bridge_branch

xshort  startb stop   outp  outn   0     bridge_short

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
save v(boardp) v(boardn) v(rail) v(outp) v(outn) v(vdd_drv) v(vm) v(start) v(startb) v(stop) v(stopb) i(vidrv) i(vivm)

* ==== On-state resistance ===================================================
* The pin is raised by the drop across the rail filter, so the rail itself
* sits at its nominal value in the operating point.
let vnominal = 1.0
let vset = vnominal
repeat 5
  alter vm dc = $&vset
  op
  let vset = vset * vnominal / v(rail)
end
let r_branch = (v(rail) - v(outp) + v(outn)) / ((v(boardp) - v(boardn)) / 50)
echo "r_branch_ohm = $&r_branch"
alter vm dc = $&vnominal

* ==== Pulse and return ======================================================
tran 0.5p 6.5n

let e_drv = integ(v(vdd_drv) * i(vidrv))
let e_rail = integ(v(vm) * i(vivm))
let e_drv_pj = 1e12 * e_drv[length(e_drv) - 1]
let e_rail_pj = 1e12 * e_rail[length(e_rail) - 1]
let e_branch = e_drv_pj + e_rail_pj
echo "e_branch_pj = $&e_branch"
echo "e_drv_pj = $&e_drv_pj"
echo "e_rail_pj = $&e_rail_pj"

* Uniform 0.5 ps grid, so that a time maps to an index
linearize v(boardp) v(boardn) v(rail) v(vdd_drv) v(start) v(startb) v(stop) v(stopb)
let step = 0.5p
let pulse = (time gt t_pulse) * (time lt t_back)
let vdiff = v(boardp) - v(boardn)

let vpeak = vecmax(vdiff * pulse)
let tpeak = vecmax(time * (vdiff ge vpeak))
let above = (vdiff gt vpeak / 2) * pulse
let window = 1e12 * (vecmax(time * above) - vecmin(time + (1 - above)))
let residue = 1e3 * abs(vdiff[floor((tpeak + 1n) / step)])
let kick = 1e3 * vecmax(abs(vdiff) * (time gt t_back))

* Rising edges end at the drooped supply, so they are timed against their
* level just before the return.
let top_start = v(start)[floor(t_back / step)]
let top_stop = v(stop)[floor(t_back / step)]
let full = v(vdd_drv)[0]
let rise_start = vecmin(time + (1 - (v(start) gt 0.9 * top_start) * pulse)) - vecmin(time + (1 - (v(start) gt 0.1 * top_start) * pulse))
let rise_stop = vecmin(time + (1 - (v(stop) gt 0.9 * top_stop) * pulse)) - vecmin(time + (1 - (v(stop) gt 0.1 * top_stop) * pulse))
let fall_startb = vecmin(time + (1 - (v(startb) lt 0.1 * full) * pulse)) - vecmin(time + (1 - (v(startb) lt 0.9 * full) * pulse))
let fall_stopb = vecmin(time + (1 - (v(stopb) lt 0.1 * full) * pulse)) - vecmin(time + (1 - (v(stopb) lt 0.9 * full) * pulse))
let rise = 1e12 * (rise_start + rise_stop + abs(rise_start - rise_stop)) / 2
let fall = 1e12 * (fall_startb + fall_stopb + abs(fall_startb - fall_stopb)) / 2

let idle_rail = v(rail)[0]
let droop = 100 * (1 - vecmin(v(rail) + 10 * (1 - pulse)) / idle_rail)
let recovery = 100 * abs(1 - v(rail)[floor((t_pulse + 5n) / step)] / idle_rail)
let drv_droop = 100 * (1 - vecmin(v(vdd_drv) + 10 * (1 - pulse)) / full)

echo "vpeak_v = $&vpeak"
echo "window_ps = $&window"
echo "edge_rise_ps = $&rise"
echo "edge_fall_ps = $&fall"
echo "residue_mv = $&residue"
echo "reset_kick_mv = $&kick"
echo "rail_droop_pct = $&droop"
echo "rail_recovery_pct = $&recovery"
echo "vdd_drv_droop_pct = $&drv_droop"

* ==== Rail of 0.69 V ========================================================
let vnominal = 0.69
let vset = vnominal
repeat 5
  alter vm dc = $&vset
  op
  let vset = vset * vnominal / v(rail)
end
let r_low = (v(rail) - v(outp) + v(outn)) / ((v(boardp) - v(boardn)) / 50)
echo "r_branch_069_ohm = $&r_low"
alter vm dc = $&vnominal

tran 0.5p 1.2n
linearize v(boardp) v(boardn)
let pulse = time gt t_pulse
let vdiff = v(boardp) - v(boardn)
let vpeak_low = vecmax(vdiff * pulse)
let above = (vdiff gt vpeak_low / 2) * pulse
let window_low = 1e12 * (vecmax(time * above) - vecmin(time + (1 - above)))
echo "vpeak_069_v = $&vpeak_low"
echo "window_069_ps = $&window_low"
.endc

.end

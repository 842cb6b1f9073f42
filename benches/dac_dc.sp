* trim DAC, DC table of all codes
* ============================================================================
* benches/dac_dc.sp    trim DAC output table over all 32 codes
* ============================================================================

.include ../circuits/trim_dac.sp

* ==== Supplies ==============================================================
* The DAC has a source of its own, so that its current leaves out the buffers.
vdac      vdd     0  {vdd}
vlogic    vbuf    0  {vdd}

* ==== Code inputs ===========================================================
vc0       in0     0  dc 0
vc1       in1     0  dc 0
vc2       in2     0  dc 0
vc3       in3     0  dc 0
vc4       in4     0  dc 0

xbuf0     code0   in0  vbuf 0 sg13g2_buf_1
xbuf1     code1   in1  vbuf 0 sg13g2_buf_1
xbuf2     code2   in2  vbuf 0 sg13g2_buf_1
xbuf3     code3   in3  vbuf 0 sg13g2_buf_1
xbuf4     code4   in4  vbuf 0 sg13g2_buf_1

* ==== DAC and load ==========================================================
xdac      code0 code1 code2 code3 code4 vw vwp vdd 0 trim_dac

* estimate: gates of the line's eight NMOS load switches (9 um) and kick
* cancellers (1.9 x 0.7 um), about 22 fF a cell when on, plus wire; vwp the
* same with the PMOS devices (16 um, 2.9 x 0.9 um), about 40 fF a cell
cloadw    vw      0    200f
cloadp    vwp     vdd  340f

.control
set num_threads=1
set numdgt=10
save v(vdd) v(vw) v(vwp) i(vdac)

op
let supply = v(vdd)
set supply = $&supply
set vwlist = ( )
set vwplist = ( )
set ilist = ( )

* ==== Code loop =============================================================
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31
  let level0 = (floor($code / 1) % 2) * $supply
  let level1 = (floor($code / 2) % 2) * $supply
  let level2 = (floor($code / 4) % 2) * $supply
  let level3 = (floor($code / 8) % 2) * $supply
  let level4 = (floor($code / 16) % 2) * $supply
  alter vc0 dc = $&level0
  alter vc1 dc = $&level1
  alter vc2 dc = $&level2
  alter vc3 dc = $&level3
  alter vc4 dc = $&level4
  op
  let vwcode = v(vw)
  let vwpcode = v(vwp)
  let icode = -i(vdac)
  set vwlist = ( $vwlist $&vwcode )
  set vwplist = ( $vwplist $&vwpcode )
  set ilist = ( $ilist $&icode )
  destroy $curplot
end

* ==== Table for the trim ====================================================
* wrdata needs a plot with a circuit behind it, so one more operating point
* is run to hold the table.
op
compose code values 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31
compose vw values $vwlist
compose vwp values $vwplist
compose idac values $ilist
setscale code
set wr_vecnames
set wr_singlescale
wrdata dac_table.txt vw vwp

* ==== Figures ===============================================================
let vwstep = vw[1,31] - vw[0,30]
let vwpstep = vwp[0,30] - vwp[1,31]
let mirror = abs(vw + vwp - $supply)
let rising = vecmin(vwstep) gt 0 and vecmin(vwpstep) gt 0

let vw0 = vw[0]
let vw16 = vw[16]
let vw31 = vw[31]
let vwp0 = vwp[0]
let vwp16 = vwp[16]
let vwp31 = vwp[31]
let stepmax = 1e3 * vecmax(vwstep)
let stepmin = 1e3 * vecmin(vwstep)
let mirrormax = 1e3 * vecmax(mirror)
let istring = 1e6 * vecmax(idac)
let rstring = $supply / vecmax(idac) / 1e3

echo "vw_code0_v = $&vw0"
echo "vw_code16_v = $&vw16"
echo "vw_code31_v = $&vw31"
echo "vwp_code0_v = $&vwp0"
echo "vwp_code16_v = $&vwp16"
echo "vwp_code31_v = $&vwp31"
echo "vw_step_max_mv = $&stepmax"
echo "vw_step_min_mv = $&stepmin"
echo "mirror_error_max_mv = $&mirrormax"
echo "i_string_ua = $&istring"
echo "r_string_kohm = $&rstring"
echo "monotonic = $&rising"
.endc

.end

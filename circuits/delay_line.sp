* ============================================================================
* circuits/delay_line.sp    lead cell, six delay cells, phantom cell, baluns
* ============================================================================
*
* Each cell takes the previous rails swapped, so outa falls in every cell on
* the forward wave. The phantom cell loads cell 6 as cell k+1 loads cell k,
* and its own balun loads the phantom as every other balun loads its cell.
* Without it tau6 came out 3.6 ps longer than the rest at slow_hot code 0,
* with it 2.8 ps, because the phantom still drives no next cell. The wiring
* is not estimated here, because every testbench of the macro simulates the
* extracted layout of this block.

.subckt delay_line ina inb vw vwp rst e0 e1 e2 e3 e4 e5 e6 eb0 eb1 eb2 eb3 eb4 eb5 eb6 vdd vss

* ==== Cells ==================================================================
xlead    ina   inb   r0a   r0b   vw  vwp  rst  vdd  vss  delay_cell
xcell1   r0b  r0a  r1a   r1b   vw  vwp  rst  vdd  vss  delay_cell
xcell2   r1b  r1a  r2a   r2b   vw  vwp  rst  vdd  vss  delay_cell
xcell3   r2b  r2a  r3a   r3b   vw  vwp  rst  vdd  vss  delay_cell
xcell4   r3b  r3a  r4a   r4b   vw  vwp  rst  vdd  vss  delay_cell
xcell5   r4b  r4a  r5a   r5b   vw  vwp  rst  vdd  vss  delay_cell
xcell6   r5b  r5a  r6a   r6b   vw  vwp  rst  vdd  vss  delay_cell
xphantom r6b   r6a   r7a   r7b   vw  vwp  rst  vdd  vss  delay_cell

* ==== Baluns ==================================================================
xbalun0  r0a   r0b   e0    eb0   vdd  vss  balun
xbalun1  r1a   r1b   e1    eb1   vdd  vss  balun
xbalun2  r2a   r2b   e2    eb2   vdd  vss  balun
xbalun3  r3a   r3b   e3    eb3   vdd  vss  balun
xbalun4  r4a   r4b   e4    eb4   vdd  vss  balun
xbalun5  r5a   r5b   e5    eb5   vdd  vss  balun
xbalun6  r6a   r6b   e6    eb6   vdd  vss  balun
xbalun7  r7a   r7b   e7    eb7   vdd  vss  balun

* ==== Phantom balun load ======================================================
xload7n   drv7   e7    vss   vss  sg13_lv_nmos  w=3.5u  l=0.13u  ng=1  $ two edge-driver first stages and an inv_1 input, as e0 to e6 drive; output open
xload7p   drv7   e7    vdd   vdd  sg13_lv_pmos  w=7u    l=0.13u  ng=1  $ as xload7n, 2 x 3 um and the inv_1's PMOS
xloadb7n  drvb7  eb7   vss   vss  sg13_lv_nmos  w=3.5u  l=0.13u  ng=1  $ as xload7n, on eb7
xloadb7p  drvb7  eb7   vdd   vdd  sg13_lv_pmos  w=7u    l=0.13u  ng=1  $ as xload7p, on eb7

.ends delay_line

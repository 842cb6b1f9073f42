* ============================================================================
* benches/line_loads.sp    delay line with its input lock and balun loads
* ============================================================================

* The buffers rise and fall at different speeds. Cross-coupled inverters lock
* ina and inb as the trigger input's keepers do, so the lead cell does not
* start with a skew that the macro never gives it.
xlocka    inb         ina          vbuf  0  sg13g2_inv_2
xlockb    ina         inb          vbuf  0  sg13g2_inv_2

* ==== Line ===================================================================
xline     ina inb vw vwp rst e0 e1 e2 e3 e4 e5 e6 eb0 eb1 eb2 eb3 eb4 eb5 eb6
+         vdd 0 delay_line

* ==== Balun loads ============================================================
* Each output drives the first stage of an edge driver (at most 2 um NMOS and
* 4 um PMOS, here the wider kit inverter of 2.96 and 4.48 um) and one NOR2
* input, as E6 drives the done input of the trigger input.
xdrv_e0   drv_e0   e0   vbuf  0  sg13g2_inv_4
xdrv_e1   drv_e1   e1   vbuf  0  sg13g2_inv_4
xdrv_e2   drv_e2   e2   vbuf  0  sg13g2_inv_4
xdrv_e3   drv_e3   e3   vbuf  0  sg13g2_inv_4
xdrv_e4   drv_e4   e4   vbuf  0  sg13g2_inv_4
xdrv_e5   drv_e5   e5   vbuf  0  sg13g2_inv_4
xdrv_e6   drv_e6   e6   vbuf  0  sg13g2_inv_4
xdrv_eb0  drv_eb0  eb0  vbuf  0  sg13g2_inv_4
xdrv_eb1  drv_eb1  eb1  vbuf  0  sg13g2_inv_4
xdrv_eb2  drv_eb2  eb2  vbuf  0  sg13g2_inv_4
xdrv_eb3  drv_eb3  eb3  vbuf  0  sg13g2_inv_4
xdrv_eb4  drv_eb4  eb4  vbuf  0  sg13g2_inv_4
xdrv_eb5  drv_eb5  eb5  vbuf  0  sg13g2_inv_4
xdrv_eb6  drv_eb6  eb6  vbuf  0  sg13g2_inv_4
xnor_e0   nor_e0   e0   0  vbuf  0  sg13g2_nor2_1
xnor_e1   nor_e1   e1   0  vbuf  0  sg13g2_nor2_1
xnor_e2   nor_e2   e2   0  vbuf  0  sg13g2_nor2_1
xnor_e3   nor_e3   e3   0  vbuf  0  sg13g2_nor2_1
xnor_e4   nor_e4   e4   0  vbuf  0  sg13g2_nor2_1
xnor_e5   nor_e5   e5   0  vbuf  0  sg13g2_nor2_1
xnor_e6   nor_e6   e6   0  vbuf  0  sg13g2_nor2_1
xnor_eb0  nor_eb0  eb0  0  vbuf  0  sg13g2_nor2_1
xnor_eb1  nor_eb1  eb1  0  vbuf  0  sg13g2_nor2_1
xnor_eb2  nor_eb2  eb2  0  vbuf  0  sg13g2_nor2_1
xnor_eb3  nor_eb3  eb3  0  vbuf  0  sg13g2_nor2_1
xnor_eb4  nor_eb4  eb4  0  vbuf  0  sg13g2_nor2_1
xnor_eb5  nor_eb5  eb5  0  vbuf  0  sg13g2_nor2_1
xnor_eb6  nor_eb6  eb6  0  vbuf  0  sg13g2_nor2_1

* ==== Starting state =========================================================
* The keepers make every cell bistable, so the operating point is pointed at
* the reset state.
.nodeset v(ina)=0 v(inb)={vdd} v(rst)={vdd}
.nodeset v(xline.r0a)={vdd} v(xline.r1a)={vdd} v(xline.r2a)={vdd} v(xline.r3a)={vdd}
.nodeset v(xline.r4a)={vdd} v(xline.r5a)={vdd} v(xline.r6a)={vdd} v(xline.r7a)={vdd}
.nodeset v(xline.r0b)=0 v(xline.r1b)=0 v(xline.r2b)=0 v(xline.r3b)=0
.nodeset v(xline.r4b)=0 v(xline.r5b)=0 v(xline.r6b)=0 v(xline.r7b)=0
.nodeset v(e0)=0 v(e1)=0 v(e2)=0 v(e3)=0 v(e4)=0 v(e5)=0 v(e6)=0
.nodeset v(eb0)={vdd} v(eb1)={vdd} v(eb2)={vdd} v(eb3)={vdd} v(eb4)={vdd} v(eb5)={vdd} v(eb6)={vdd}

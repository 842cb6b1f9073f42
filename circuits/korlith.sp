* ============================================================================
* circuits/korlith.sp    Korlith impulse generator macro and its core
* ============================================================================

.include output_stage.sp

.subckt korlith trig en code0 code1 code2 code3 code4 vm1 vm2 vm3 vm4 vm5 vm6
+ outp outn vdd vdd_drv vss
xdac      code0 code1 code2 code3 code4  vw  vwp  vdd  vss  trim_dac
xcore     trig  en  vw  vwp  vm1 vm2 vm3 vm4 vm5 vm6  outp  outn  vdd  vdd_drv  vss  korlith_core
.ends korlith

* The trim testbench drives the core with vw and vwp of its own.
.subckt korlith_core trig en vw vwp vm1 vm2 vm3 vm4 vm5 vm6 outp outn vdd vdd_drv vss

* ==== Trigger and line =========================================================
xtrigger  trig  en  e6  ina  inb  rst  vdd  vss  trigger_input
xline     ina  inb  vw  vwp  rst  e0 e1 e2 e3 e4 e5 e6  eb0 eb1 eb2 eb3 eb4 eb5 eb6  vdd  vss  delay_line

* E6 also drives the done inverter of the trigger input, so every other balun
* output carries the same kit gate to keep balun 6 as fast as the rest.
xload0    open0   e0   vdd  vss  sg13g2_inv_1
xload1    open1   e1   vdd  vss  sg13g2_inv_1
xload2    open2   e2   vdd  vss  sg13g2_inv_1
xload3    open3   e3   vdd  vss  sg13g2_inv_1
xload4    open4   e4   vdd  vss  sg13g2_inv_1
xload5    open5   e5   vdd  vss  sg13g2_inv_1
xloadb0   openb0  eb0  vdd  vss  sg13g2_inv_1
xloadb1   openb1  eb1  vdd  vss  sg13g2_inv_1
xloadb2   openb2  eb2  vdd  vss  sg13g2_inv_1
xloadb3   openb3  eb3  vdd  vss  sg13g2_inv_1
xloadb4   openb4  eb4  vdd  vss  sg13g2_inv_1
xloadb5   openb5  eb5  vdd  vss  sg13g2_inv_1
xloadb6   openb6  eb6  vdd  vss  sg13g2_inv_1

* ==== Rails ====================================================================
xrail1    vm1  rail1  vss  rail_filter
xrail2    vm2  rail2  vss  rail_filter
xrail3    vm3  rail3  vss  rail_filter
xrail4    vm4  rail4  vss  rail_filter
xrail5    vm5  rail5  vss  rail_filter
xrail6    vm6  rail6  vss  rail_filter

* ==== Drivers, pulse gates and bridge ==========================================
xout      e0 e1 e2 e3 e4 e5 e6  eb0 eb1 eb2 eb3 eb4 eb5 eb6
+         rail1 rail2 rail3 rail4 rail5 rail6  outp  outn  vdd_drv  vss  output_stage

* ==== Decoupling ===============================================================
xdecap1   vdd      vss  supply_decap
xdecap2   vdd      vss  supply_decap
* Five units on vdd_drv hold its droop to about 6 % during a pulse, which
* keeps the later windows from stretching at the slow corners.
xdecap3   vdd_drv  vss  supply_decap
xdecap4   vdd_drv  vss  supply_decap
xdecap5   vdd_drv  vss  supply_decap
xdecap6   vdd_drv  vss  supply_decap
xdecap7   vdd_drv  vss  supply_decap

* ==== Estimated wiring =========================================================
cwe0      e0    vss  5f   $ estimate, balun to driver
cweb0     eb0   vss  5f   $ estimate, balun to driver
cwe1      e1    vss  5f   $ estimate, balun to driver
cweb1     eb1   vss  5f   $ estimate, balun to driver
cwe2      e2    vss  5f   $ estimate, balun to driver
cweb2     eb2   vss  5f   $ estimate, balun to driver
cwe3      e3    vss  5f   $ estimate, balun to driver
cweb3     eb3   vss  5f   $ estimate, balun to driver
cwe4      e4    vss  5f   $ estimate, balun to driver
cweb4     eb4   vss  5f   $ estimate, balun to driver
cwe5      e5    vss  5f   $ estimate, balun to driver
cweb5     eb5   vss  5f   $ estimate, balun to driver
cwe6      e6    vss  5f   $ estimate, balun to driver
cweb6     eb6   vss  5f   $ estimate, balun to driver

.ends korlith_core

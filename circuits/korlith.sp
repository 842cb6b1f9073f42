* ============================================================================
* circuits/korlith.sp    Korlith impulse generator macro and its core
* ============================================================================
*
* Branch n conducts between E(n-1) and E(n). Its sign is set by which output
* its rail side reaches, in the order + - + - + - of the six weights.
* Wire capacitors are estimates until the macro is drawn.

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

* ==== Edge drivers =============================================================
xdrive0   e0   de0   vdd_drv  vss  edge_driver
xdriveb0  eb0  deb0  vdd_drv  vss  edge_driver
xdrive1   e1   de1   vdd_drv  vss  edge_driver
xdriveb1  eb1  deb1  vdd_drv  vss  edge_driver
xdrive2   e2   de2   vdd_drv  vss  edge_driver
xdriveb2  eb2  deb2  vdd_drv  vss  edge_driver
xdrive3   e3   de3   vdd_drv  vss  edge_driver
xdriveb3  eb3  deb3  vdd_drv  vss  edge_driver
xdrive4   e4   de4   vdd_drv  vss  edge_driver
xdriveb4  eb4  deb4  vdd_drv  vss  edge_driver
xdrive5   e5   de5   vdd_drv  vss  edge_driver
xdriveb5  eb5  deb5  vdd_drv  vss  edge_driver
xdrive6   e6   de6   vdd_drv  vss  edge_driver
xdriveb6  eb6  deb6  vdd_drv  vss  edge_driver

* ==== Rails ====================================================================
xrail1    vm1  rail1  vss  rail_filter
xrail2    vm2  rail2  vss  rail_filter
xrail3    vm3  rail3  vss  rail_filter
xrail4    vm4  rail4  vss  rail_filter
xrail5    vm5  rail5  vss  rail_filter
xrail6    vm6  rail6  vss  rail_filter

* ==== Bridge ===================================================================
xbranch1  de0  deb0  de1  deb1  rail1  outp  outn  vdd_drv  vss  bridge_branch
xbranch2  de1  deb1  de2  deb2  rail2  outn  outp  vdd_drv  vss  bridge_branch
xbranch3  de2  deb2  de3  deb3  rail3  outp  outn  vdd_drv  vss  bridge_branch
xbranch4  de3  deb3  de4  deb4  rail4  outn  outp  vdd_drv  vss  bridge_branch
xbranch5  de4  deb4  de5  deb5  rail5  outp  outn  vdd_drv  vss  bridge_branch
xbranch6  de5  deb5  de6  deb6  rail6  outn  outp  vdd_drv  vss  bridge_branch
xshort    deb0  de6  outp  outn  vss  bridge_short

* ==== Dummy gate loads =========================================================
* Every edge driver sees one start, one stop and one short-stage gate. The end
* branches are idle copies, and each edge other than EB0 and E6 gets the gates
* of an idle short stage.
xbranch0  vss  vdd_drv  de0  deb0  vss  vss  vss  vdd_drv  vss  bridge_branch
xbranch7  de6  deb6  vdd_drv  vss  vss  vss  vss  vdd_drv  vss  bridge_branch
xidle0    de0  deb6  vss  vss  vss  bridge_short
xidle1    de1  deb1  vss  vss  vss  bridge_short
xidle2    de2  deb2  vss  vss  vss  bridge_short
xidle3    de3  deb3  vss  vss  vss  bridge_short
xidle4    de4  deb4  vss  vss  vss  bridge_short
xidle5    de5  deb5  vss  vss  vss  bridge_short

* E6 also drives the done input of the trigger input, so every other balun
* output carries the same kit gate to keep balun 6 as fast as the rest.
xdone0    open0  e0  vss  vdd  vss  sg13g2_nor2_1
xdone1    open1  e1  vss  vdd  vss  sg13g2_nor2_1
xdone2    open2  e2  vss  vdd  vss  sg13g2_nor2_1
xdone3    open3  e3  vss  vdd  vss  sg13g2_nor2_1
xdone4    open4  e4  vss  vdd  vss  sg13g2_nor2_1
xdone5    open5  e5  vss  vdd  vss  sg13g2_nor2_1
xdoneb0   openb0  eb0  vss  vdd  vss  sg13g2_nor2_1
xdoneb1   openb1  eb1  vss  vdd  vss  sg13g2_nor2_1
xdoneb2   openb2  eb2  vss  vdd  vss  sg13g2_nor2_1
xdoneb3   openb3  eb3  vss  vdd  vss  sg13g2_nor2_1
xdoneb4   openb4  eb4  vss  vdd  vss  sg13g2_nor2_1
xdoneb5   openb5  eb5  vss  vdd  vss  sg13g2_nor2_1
xdoneb6   openb6  eb6  vss  vdd  vss  sg13g2_nor2_1

* ==== Decoupling ===============================================================
xdecap1   vdd      vss  supply_decap
xdecap2   vdd      vss  supply_decap
xdecap3   vdd_drv  vss  supply_decap
xdecap4   vdd_drv  vss  supply_decap
xdecap5   vdd_drv  vss  supply_decap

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
cwde0     de0   vss  20f  $ estimate, 100 um driver to bridge
cwdeb0    deb0  vss  20f  $ estimate, 100 um driver to bridge
cwde1     de1   vss  20f  $ estimate, 100 um driver to bridge
cwdeb1    deb1  vss  20f  $ estimate, 100 um driver to bridge
cwde2     de2   vss  20f  $ estimate, 100 um driver to bridge
cwdeb2    deb2  vss  20f  $ estimate, 100 um driver to bridge
cwde3     de3   vss  20f  $ estimate, 100 um driver to bridge
cwdeb3    deb3  vss  20f  $ estimate, 100 um driver to bridge
cwde4     de4   vss  20f  $ estimate, 100 um driver to bridge
cwdeb4    deb4  vss  20f  $ estimate, 100 um driver to bridge
cwde5     de5   vss  20f  $ estimate, 100 um driver to bridge
cwdeb5    deb5  vss  20f  $ estimate, 100 um driver to bridge
cwde6     de6   vss  20f  $ estimate, 100 um driver to bridge
cwdeb6    deb6  vss  20f  $ estimate, 100 um driver to bridge
cwoutp    outp    vss  20f  $ estimate, bridge to pad
cwoutn    outn    vss  20f  $ estimate, bridge to pad

.ends korlith_core

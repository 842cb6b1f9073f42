* ============================================================================
* benches/supplies.sp    supplies and magnitude rails with bond wires
* ============================================================================

* ==== Supplies ================================================================
vvdd      vdd_board      0              {vdd}
cvdd      vdd_board      vdd_esr        100n
rvdd_esr  vdd_esr        0              0.1
rvdd      vdd_board      vdd_bond       0.1
lvdd      vdd_bond       vdd            1n

vvdd_drv  drv_board      0              {vdd_drv}
cdrv      drv_board      drv_esr        100n
rdrv_esr  drv_esr        0              0.1
rdrv      drv_board      drv_bond       0.1
ldrv      drv_bond       vdd_drv        1n

* ==== Magnitude rails =========================================================
.include rails.sp
vrail1    vm1_board      0              {vm_low}
vrail2    vm2_board      0              {vm_mid}
vrail3    vm3_board      0              {vm_high}
vrail4    vm4_board      0              {vm_high}
vrail5    vm5_board      0              {vm_mid}
vrail6    vm6_board      0              {vm_low}
cvm1      vm1_board      0              100n
cvm2      vm2_board      0              100n
cvm3      vm3_board      0              100n
cvm4      vm4_board      0              100n
cvm5      vm5_board      0              100n
cvm6      vm6_board      0              100n
rvm1      vm1_board      vm1_bond       0.1
rvm2      vm2_board      vm2_bond       0.1
rvm3      vm3_board      vm3_bond       0.1
rvm4      vm4_board      vm4_bond       0.1
rvm5      vm5_board      vm5_bond       0.1
rvm6      vm6_board      vm6_bond       0.1
lvm1      vm1_bond       vm1            1n
lvm2      vm2_bond       vm2            1n
lvm3      vm3_bond       vm3            1n
lvm4      vm4_bond       vm4            1n
lvm5      vm5_bond       vm5            1n
lvm6      vm6_bond       vm6            1n

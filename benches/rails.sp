* ============================================================================
* benches/rails.sp    magnitude rail voltages of the test environment
* ============================================================================

* The weights 0.22, 0.69 and 1 times the lowest supply, 1.08 V, so that the
* top rail never exceeds vdd_drv and its PMOS-only gates keep their drive at
* the slow corners. korlith/environment.py reads these three lines.
.param vm_low  = 0.238
.param vm_mid  = 0.745
.param vm_high = 1.08

* the same values as vectors for the control sections
.csparam vm_low  = {vm_low}
.csparam vm_mid  = {vm_mid}
.csparam vm_high = {vm_high}

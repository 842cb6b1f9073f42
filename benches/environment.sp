* ============================================================================
* benches/environment.sp    whole test environment of the macro
* ============================================================================
*
* Included by every whole-circuit testbench after it sets .param code and
* en_level and defines the source trig_source. The testbench places the
* macro on the nets named here.

.include supplies.sp
.include enable.sp
.include interface.sp

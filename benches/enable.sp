* ============================================================================
* benches/enable.sp    static enable level of the whole-circuit benches
* ============================================================================

ven       en_source      0              {en_level*vdd}

# ============================================================================
# tests/cases/trim_tables.toml    synthetic f0 tables for the trim search
# ============================================================================

# f0 in GHz per code, falling with the code by about 1.6 % a step
[smooth]
start_ghz = 8.2
ratio     = 0.984

# target 7.0 GHz lies between codes 9 and 10 of the smooth table
[boundary]
lower_code = 9

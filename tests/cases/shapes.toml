# ============================================================================
# tests/cases/shapes.toml    six-pulse shapes with known spectra
# ============================================================================

# weights and width of the elementary pulses; closed-form f0 is computed by the test
[[shape]]
name        = "korlith_7ghz"
tau_ps      = 71
weights     = [0.22, -0.69, 1.0, -1.0, 0.69, -0.22]
nominal_ghz = 7.04   # 1 / (2 tau), as the specification states it
fcc_f0_ghz  = 6.73   # 0.478 / tau, centre of the -10 dB band of this shape

[[shape]]
name        = "asymmetric_5ghz"
tau_ps      = 101
weights     = [0.35, -0.8, 1.0, -0.75, 0.37, -0.12]
nominal_ghz = 4.95   # 1 / (2 tau), as the specification states it

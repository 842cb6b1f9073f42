# Korlith

Korlith is a trimmed hard macro for the transmitter of an IR-UWB tag radio on
IHP SG13G2. A rising edge on `trig` fires one 7.0 GHz sine-modulated Gaussian
pulse into a 50 ohm differential antenna, at about 1 Vpp from 1.2 V. The
pulse is built by elementary pulse combination. A delay line cuts six
elementary pulses of width tau, and an H-bridge of transmission gates sums
them into the load, each branch from its own magnitude rail, with weights
0.22, -0.69, 1, -1, 0.69 and -0.22. A 5-bit resistor-string DAC trims tau per
part. No static current flows through the pulse chain.

```
trig, en --> trigger_input (one-shot) --> delay_line: lead cell, 6 delay cells, phantom cell, 7 baluns
                 ^  done (E6)                 ^            |  E0..E6 and complements EB0..EB6
code[4:0] --> trim_dac --> vw, vwp -----------+            v
                                        14 edge_drivers (four tapered inverters each)
                                                           |
vm1..vm6 --> 6 rail_filters --> 6 bridge_branches (series switch pairs) + bridge_short --> outp, outn
```

## Results

The table below gives the figures measured so far against the rows of the
specification. Every figure comes from a schematic simulation (no block is
drawn yet) in the test environment of `benches/environment.sp`, and names the
testbench and corner that made it. Rows that are not met stand in
`signoff/pending` with their reason.

| specification row | limit | result | where | status |
|---|---|---|---|---|
| pulse function, typical | 6 alternating lobes at code 16 | 6 | typical | met |
| pulse function, every corner | 6 alternating lobes at code 16 | 6 | all five corners | met |
| f0 at the trimmed code | 6.72 to 7.28 GHz | 7.11 GHz at code 11; 5.83 to 7.35 GHz over the corners | slow_hot worst | missed |
| differential output | at least 0.8 Vpp | 0.58 Vpp; 0.37 to 0.75 Vpp over the corners | slow_cold worst | missed |
| stretch: differential output | 1.2 Vpp | 0.58 Vpp | typical | missed (stretch) |
| 10 dB bandwidth | at least 3.5 GHz | 4.77 to 6.19 GHz | fast_hot worst | met |
| idle supply current | at most 20 uA | 14.6 uA | fast_hot | met |
| energy per pulse at 200 MHz | at most 40 pJ | 34.5 pJ | typical | met |
| tau mismatch, 3 sigma before trim | at most 6 % | 20.3 % (30 samples) | typical | missed |
| model against transistors | within 3 % | no model yet | | open |
| control logic bench, reset, flow | | not built yet | | open |

The f0, output and bandwidth rows come from the `trim` testbench at the code
that it picks, the function rows from `pulse`, and the others from `idle`,
`energy` and `tau_mc`, all in the `signoff run` of `.ci/run` on 2026-12-21.
f0 is still picked from a prediction by rectangle sums of the measured
windows, because the real-number model does not exist yet.

The delay line itself was measured with `tau_line` at the typical corner
(`runs/review_tau_line_typical.txt`). The table below gives its figures.

| figure | code 0 | code 16 | code 31 |
|---|---|---|---|
| tau1 to tau6, ps | 40.2 to 42.2 | 67.7 to 69.8 | 109.2 to 111.2 |
| skew between the rails of a cell, ps | 1.8 | 1.0 | 5.1 |
| rise minus fall delay of a cell, ps | 1.8 | 0.8 | 5.3 |

At code 16, tau after 2.5 ns, 100 ns and 10 us of idle differs by 0.39 %.
Plots of the pulse at the typical corner and code 16 (`make pulse`, schematic)
are in `doc/figures/`.

## Set-up and use

Two commands do all the set-up on a fresh machine of the project's kind:

| command | what it does |
|---|---|
| `make pulse` | installs the Python packages, runs the `pulse` testbench at the typical corner, and writes `doc/figures/pulse_waveform.png` and `doc/figures/pulse_spectrum.png` with the figures |
| `make test` | installs the Python packages, runs the product-code tests, then `signoff run` on every configuration in `signoff/`, and prints `signoff/pending`; this is what `.ci/run` calls |

Other targets are `make tables` (design tables in `tables/` and the tau
against `vw` sweep), `make taps` (the DAC string from the sweep) and
`make review CORNER=typical` (the testbenches of the design review, with their
output kept in `runs/`).

## Tools

The project needs ngspice, the IHP SG13G2 kit under `$PDK_ROOT`, Python 3.11
with the packages of `requirements.txt`, and `signoff`, the project's sign-off
command. `signoff run` ends with one verdict line, and only SIGNOFF PASS is
signed off. SIGNOFF OPEN means that everything that failed is listed in
`signoff/pending`.

## Layout of the repository

| folder | contents |
|---|---|
| `circuits/` | one SPICE subcircuit a block, and the macro `korlith.sp` |
| `benches/` | ngspice testbenches and the shared test environment |
| `korlith/` | Python product code: spectrum, trim search, testbench figures, design tables, DAC taps |
| `tests/` | pytest tests of the product code, with inputs in `tests/cases/` and planted faults in `tests/faults/` |
| `tables/` | generated gm/ID, switch, inverter and line tables (`make tables`) |
| `signoff/` | sign-off configuration, the locked limits and the pending list |
| `doc/` | design review, design notes and plots |
| `runs/` | recorded results of runs outside CI |

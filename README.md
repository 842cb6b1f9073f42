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
trig, en --> trigger_input (one-shot, busy flag) --> delay_line: lead cell, 6 delay cells, phantom cell, baluns
                 ^  done (E6)                             ^            |  E0..E6 and EB0..EB6
code[4:0] --> trim_dac --> vw, vwp ------------------------+            v
                                 output_stage: 28 edge_driver chains (start edges, and stop edges one ramp later)
                                                                        |
                                 6 pulse_gates (NOR forms EP(n), NAND forms EPN(n), at the switch gates)
                                                                        |
vm1..vm6 --> 6 rail_filters --> bridge_branch_low, _mid, _high (one gate per side) + bridge_short --> outp, outn
```

## Results

The table below gives the figures against the specification's rows. Each
comes from the `signoff run` named under it and says whether the delay line
was simulated as its schematic or as the extracted layout. Rows that are not
met stand in `signoff/pending` with their reason.

@@RESULTS@@

## Set-up and use

Two commands do all the set-up on a fresh machine of the project's kind:

| command | what it does |
|---|---|
| `make pulse` | installs the Python packages, draws the delay line, runs the `pulse` testbench at the typical corner (codes 0, 31 and 16), and writes `doc/figures/pulse_waveform.png` and `doc/figures/pulse_spectrum.png` from the code-16 pulse |
| `make test` | installs the Python packages, draws the delay line, runs the product-code tests, then `signoff run` on every configuration in `signoff/`, and prints `signoff/pending`; this is what `.ci/run` calls |

Other targets are `make layout` (the drawn delay line in `build/gds/`),
`make layout-figure` (its picture in `doc/figures/`), `make tables` (design
tables in `tables/` and the tau against `vw` sweep), `make taps` (the DAC
string from the sweep), `make review CORNER=typical` (the testbenches of the
design review, output kept in `runs/`) and `make crossings` (each block's
shortest testbench at the crossing corners of `benches/crossings.toml`,
output kept in `runs/crossings.txt`).

## Tools

The project needs ngspice, the IHP SG13G2 kit under `$PDK_ROOT`, KLayout,
Magic and Netgen, Python 3.11 with the packages of `requirements.txt`, and
`signoff`, the project's sign-off command. `signoff run` ends with one
verdict line, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that
everything that failed is listed in `signoff/pending`.

## Layout of the repository

| folder | contents |
|---|---|
| `circuits/` | one SPICE subcircuit a block, the output stage level and the macro `korlith.sp` |
| `layout/` | the gdstk script that draws the delay line from the kit's PCells, and its plot |
| `benches/` | ngspice testbenches and the shared test environment |
| `korlith/` | Python product code: spectrum, trim search, testbench figures, design tables, DAC taps |
| `tests/` | pytest tests of the product code, with inputs in `tests/cases/` and planted faults in `tests/faults/` |
| `tables/` | generated gm/ID, switch, inverter and line tables (`make tables`) |
| `signoff/` | sign-off configurations (`korlith.toml` of kind models, `delay_line.toml` of kind analog), the locked limits and the pending list |
| `doc/` | design review, design notes and plots |
| `runs/` | recorded results of runs outside CI |

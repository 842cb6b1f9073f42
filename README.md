# Korlith

Korlith is a trimmed hard macro for the transmitter of an IR-UWB tag radio on
IHP SG13G2. A rising edge on `trig` fires one 7.0 GHz sine-modulated Gaussian
pulse into a 50 ohm differential antenna, at about 1 Vpp from 1.2 V. The
pulse is built by elementary pulse combination. A delay line cuts six
elementary pulses of width tau, and an H-bridge of transmission gates sums
them into the load, each branch from its own magnitude rail, with weights
0.22, -0.69, 1, -1, 0.69 and -0.22. A 5-bit resistor-string DAC trims tau per
part, a serial control block holds the code and the enable, and a
real-number model of the pulse drives the trim search. No static current
flows through the pulse chain.

```
sclk, csb, sdi, rst_n --> trim_ctrl --> code[4:0], en  (pol held low)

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

The table below gives the figures against the specification's rows. They
come from `signoff run signoff/korlith.toml` in `make test` at commit 76b10a0
on 2026-12-22, and `.ci/run` on a clean clone of commit 8acbbfb gave the same
figures in 1135 s on 8 cores (output in `runs/ci_2026-12-22.txt`). Every
whole-circuit testbench simulates the extracted delay line with the
schematics of the other blocks; the model's figures are marked. Rows that
are not met stand in `signoff/pending` with their reason.

| specification row | limit | result | worst corner | status |
|---|---|---|---|---|
| pulse function, typical (`pulse`) | 6 alternating lobes at code 16 | 6 | typical | met |
| pulse function, every corner (`pulse`) | 6 alternating lobes at code 16 | 6 at all five corners | | met |
| f0 at the code the model's trim search picks (`trim`) | 6.72 to 7.28 GHz | 6.69 to 7.39 GHz; met at typical (7.01), slow_cold (7.26) and fast_hot (6.80) | slow_hot | missed, pending |
| differential output (`trim`) | at least 0.8 Vpp | 0.634 V at slow_hot and 0.659 V at slow_cold, 1.09 to 1.22 V elsewhere | slow_hot | missed, pending |
| stretch: differential output (`trim`) | 1.2 Vpp at typical | 1.093 V | typical | missed (stretch) |
| 10 dB bandwidth (`trim`) | at least 3.5 GHz | 4.49 to 4.72 GHz | fast_cold | met |
| idle supply current (`idle`) | at most 20 uA | 14.9 uA | fast_hot | met |
| energy per pulse at 200 MHz (`energy`) | at most 40 pJ | 38.6 pJ | typical | met |
| tau mismatch, 3 sigma before trim (`tau_mc`) | at most 6 % | 10.5 % (30 samples); worst of the fifteen pairs 13.96 % | typical | out of reach after three attempts, pending |
| model against transistors (`trim`) | within 3 % | 0.01 % at typical, 2.97 % at fast_hot, -4.91 % at slow_hot, -4.38 % at slow_cold, +5.13 % at fast_cold | fast_cold | missed, pending |
| control logic bench (`logic`) | no failure | 0 failures | | met |
| reset test (`logic`) | no unknown output | 0 | | met |
| flow of `trim_ctrl`, setup and hold slack (`flow`) | at least 0 ns | 20.01 ns and 0.127 ns, slow and fast corners with a 5 % derate | | met |
| flow of `trim_ctrl`, routing (`flow`) | no violation | 0 | | met |

The drawn delay line passes the kit's DRC with no error and LVS, and its own
row is met at every corner; `signoff run signoff/delay_line.toml` in the same
`make test` ends SIGNOFF PASS. All three planted faults of the macro's
configuration (a branch wired with the wrong polarity, a DAC select line
swapped, a serial word applied before `csb` rises) are caught, and the
layout fault of the drawn line is caught by LVS.

The table below gives the pulse of the whole circuit at the code that the
model's trim search picks (`trim`), f0 at codes 0 and 31 (`pulse`) and the
model's error, per corner, from the same run.

| corner | code picked | f0, GHz | Vpp, V | 10 dB bandwidth, GHz | model error, % | f0 at code 0, GHz | f0 at code 31, GHz |
|---|---|---|---|---|---|---|---|
| typical | 14 | 7.01 | 1.093 | 4.72 | 0.01 | 11.61 | 4.00 |
| slow_cold | 6 | 7.26 | 0.659 | 4.54 | -4.38 | 7.82 | 2.77 |
| slow_hot | 3 | 7.39 | 0.634 | 4.61 | -4.91 | 7.77 | 2.59 |
| fast_hot | 22 | 6.80 | 1.153 | 4.54 | 2.97 | 5.53 | 5.34 |
| fast_cold | 26 | 6.69 | 1.219 | 4.49 | 5.13 | 16.49 | 5.80 |

The rows of the project's own that still miss are listed in
`signoff/pending`. The largest are the spread of the six windows at code 0
(21 to 25 % against 6 %), the rail skew of the line at codes 16 and 31 (up
to 19.8 ps against 3 ps), f0 at code 0 at fast_hot (5.53 GHz against 7.3 GHz,
a degenerate pulse of 29 ps windows) and the largest trim step (3.88 to
4.51 % against 3.5 %, out of reach on this line). On the model, the trim
over 200 parts per corner puts every part within 4 % of 7.0 GHz
(`make yield`, `runs/yield.txt`), and a 200 MHz train keeps f0 within
0.003 GHz of the single pulse (`make spectra`, `runs/spectra.txt`). The
datasheet is `doc/datasheet.rst`.

## Set-up and use

Two commands do all the set-up on a fresh machine of the project's kind:

| command | what it does |
|---|---|
| `make pulse` | installs the Python packages, draws the delay line, runs the `trim` testbench at the typical corner (block runs, the model's trim search, the whole circuit at the picked code), and writes `doc/figures/pulse_waveform.png` and `doc/figures/pulse_spectrum.png` from the trimmed pulse |
| `make test` | installs the Python packages, draws the delay line, runs the product-code tests, then `signoff run` on every configuration in `signoff/`, side by side, and prints `signoff/pending`; this is what `.ci/run` calls |

Other targets are `make layout` (the drawn delay line in `build/gds/`),
`make figures` (the datasheet plots from the last sign-off run, with the
drawn line's picture), `make spectra` and `make yield` (long records on the
model, kept in `runs/`), `make logic-params` (the model parameters of the
typical trim run that the logic testbench uses), `make tables` (design
tables in `tables/` and the tau against `vw` sweep of the extracted line),
`make taps` (the DAC string from the sweep), `make review CORNER=typical`
(the testbenches of the design review, output kept in `runs/`), `make
crossings` (each block's shortest testbench at the crossing corners of
`benches/crossings.toml`, output kept in `runs/crossings.txt`) and `make
chain-trim` (the edge-driver chains trimmed in the whole circuit).

## Tools

The project needs ngspice, the IHP SG13G2 kit under `$PDK_ROOT`, KLayout,
Magic and Netgen, Icarus Verilog, Yosys, OpenROAD with the OpenROAD flow
scripts under `$FLOW_HOME`, Python 3.11 with the packages of
`requirements.txt`, and `signoff`, the project's sign-off command. `signoff
run` ends with one verdict line, and only SIGNOFF PASS is signed off.
SIGNOFF OPEN means that everything that failed is listed in
`signoff/pending`.

## Layout of the repository

| folder | contents |
|---|---|
| `circuits/` | one SPICE subcircuit a block, the output stage level and the macro `korlith.sp` |
| `layout/` | the gdstk script that draws the delay line from the kit's PCells, and its plot |
| `benches/` | ngspice testbenches, the shared test environment, and the SystemVerilog benches of `trim_ctrl` in `benches/logic/` |
| `model/` | the real-number SystemVerilog model and its capture bench |
| `rtl/` | the control block `trim_ctrl` |
| `flow/` | the stock OpenROAD flow of `trim_ctrl`, its configuration and constraints |
| `korlith/` | Python product code: spectrum, trim search, model runs, testbench figures, design tables, DAC taps |
| `tests/` | pytest tests of the product code, with inputs in `tests/cases/` and planted faults in `tests/faults/` |
| `tables/` | generated gm/ID, switch, inverter and line tables (`make tables`) |
| `signoff/` | sign-off configurations (`korlith.toml` of kind models, `delay_line.toml` of kind analog), the locked limits and the pending list |
| `doc/` | datasheet, design review, design notes and plots |
| `runs/` | recorded results of runs outside CI |

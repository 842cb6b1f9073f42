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
come from `.ci/run` on a clean clone of commit 91a4570 on 2026-12-23
(`signoff run signoff/korlith.toml`, 1647 s on 8 cores, output in
`runs/ci_2026-12-23b.txt`). Every whole-circuit testbench simulates the
extracted delay line with the schematics of the other blocks; the model's
figures are marked. Rows that are not met stand in `signoff/pending` with
their reason.

| specification row | limit | result | worst corner | status |
|---|---|---|---|---|
| pulse function, typical (`pulse`) | 6 alternating lobes at code 16 | 6 | typical | met |
| pulse function, every corner (`pulse`) | 6 alternating lobes at code 16 | 6 at all five corners | | met |
| f0 at the code the model's trim search picks (`trim`) | 6.72 to 7.28 GHz | 6.965 to 7.148 GHz | slow_hot | met |
| f0 after trim at three crossings of supply and temperature (`trim_crossings`) | 6.72 to 7.28 GHz | 6.966 to 7.054 GHz | ss, 1.32 V, -20 C | met |
| differential output (`trim`) | at least 0.8 Vpp | 0.864 V at slow_hot, 0.918 V at slow_cold, 1.25 to 1.33 V elsewhere | slow_hot | met |
| stretch: differential output (`trim`) | 1.2 Vpp at typical | 1.246 V | typical | met (stretch) |
| 10 dB bandwidth (`trim`) | at least 3.5 GHz | 4.72 to 4.81 GHz | fast_hot | met |
| idle supply current (`idle`) | at most 20 uA | 14.98 uA | fast_hot | met |
| energy per pulse at 200 MHz (`energy`) | at most 40 pJ | 39.34 pJ | typical | met |
| tau mismatch, 3 sigma before trim (`tau_mc`) | at most 6 % | 10.5 % (30 samples); worst of the fifteen pairs 13.96 % | typical | out of reach after three attempts, pending |
| model against transistors at the picked code (`trim`) | within 3 % | -0.64 to +0.50 % | slow_hot | met |
| model at three crossings of supply and temperature (`trim_crossings`) | within 3 % | +0.12 to +0.84 % | ss, 1.32 V, -20 C | met |
| control logic bench (`logic`) | no failure | 0 failures | | met |
| reset test (`logic`) | no unknown output | 0 | | met |
| flow of `trim_ctrl`, setup and hold slack (`flow`) | at least 0 ns | 20.01 ns and 0.127 ns, slow and fast corners with a 5 % derate | | met |
| flow of `trim_ctrl`, routing (`flow`) | no violation | 0 | | met |

The drawn delay line passes the kit's DRC with no error and LVS, and its own
row is met at every corner; `signoff run signoff/delay_line.toml` in the same
run ends SIGNOFF PASS. All three planted faults of the macro's configuration
(a branch wired with the wrong polarity, a DAC select line swapped, a serial
word applied before `csb` rises) are caught, and the layout fault of the
drawn line is caught by LVS. The macro's configuration ends SIGNOFF OPEN:
every item that fails is in `signoff/pending`.

The table below gives the pulse of the whole circuit at the code that the
model's trim search picks (`trim`), the model's f0 error there and three
codes either side, the spread of the six windows at that code, and f0 at
codes 0 and 31 (`pulse`), per corner, from the same run.

| corner | code picked | f0, GHz | Vpp, V | 10 dB bandwidth, GHz | model error, % | at code - 3 / + 3, % | window spread, % | f0 at code 0 / 31, GHz |
|---|---|---|---|---|---|---|---|---|
| typical | 14 | 6.965 | 1.246 | 4.81 | +0.50 | +0.35 / +0.57 | 2.1 | 11.45 / 3.98 |
| slow_cold | 7 | 7.010 | 0.918 | 4.77 | -0.05 | -0.51 / -0.15 | 16.4 | 7.78 / 2.75 |
| slow_hot | 4 | 7.148 | 0.864 | 4.78 | -0.64 | -1.82 / -0.50 | 18.3 | 7.71 / 2.57 |
| fast_hot | 21 | 6.965 | 1.272 | 4.72 | -0.14 | +0.03 / -0.19 | 2.9 | 15.06 / 5.32 |
| fast_cold | 24 | 7.045 | 1.331 | 4.80 | -0.32 | -0.23 / -0.32 | 4.3 | 16.25 / 5.78 |

The rows of the project's own that still miss are listed in
`signoff/pending`. The largest are the spread of the six windows at the slow
corners' trimmed codes (16 to 18 % against 6 %) and at code 0 (21 to 25 %),
the rail skew of the line at codes 16 and 31 (up to 19.8 ps against 3 ps),
and the largest trim step (4.24 to 4.69 % against 3.5 %, out of reach on this
line). Energy leaves 0.66 pJ under its row. After a trim at 1.2 V and 27 C,
f0 stays within 4 % of 7.0 GHz from 1.169 to 1.245 V and from -20 C to about
65 C (`make drift`, `runs/drift.txt`), and `vdd` and `vdd_drv` must be joined
on the board within 4 mV. Run once at all eight crossings of the supply and
temperature ranges with tt, ss and ff transistors, the trim gives 6.839 to
7.054 GHz with the model within 1.2 % (`make crossing-trims`,
`runs/crossings_trim.txt`); its misses there are listed. On the model, the trim over 200 parts per corner
puts every part within 4 % of 7.0 GHz (`make yield`, `runs/yield.txt`, parameters of the same run), and a 200 MHz train keeps f0 within 0.003 GHz of the single pulse
(`make spectra`, `runs/spectra.txt`). The datasheet is `doc/datasheet.rst`.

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
`benches/crossings.toml`, output kept in `runs/crossings.txt`), `make
chain-trim` (the edge-driver chains trimmed in the whole circuit), `make
drift` (the typical part at its trimmed code over supply and temperature),
`make split-crossings`, `make skewed-crossings` and `make crossing-trims`
(vdd and vdd_drv apart, the kit's mos_sf and mos_fs corners, and the trim at
the crossings of supply and temperature), and `make
mismatch-split` (the mismatch of the line split into threshold and geometry
terms). Their records are kept in `runs/`.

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

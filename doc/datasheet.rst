==========================================
Korlith IR-UWB pulse generator, datasheet
==========================================

1 Design
========

Korlith is a hard macro on IHP SG13G2 that fires one 7.0 GHz sine-modulated
Gaussian pulse into a 50 ohm differential antenna on each rising edge of
``trig``. A delay line of six capacitor-loaded cells cuts six elementary
pulses of width tau. A pulse gate per branch forms each window at the switch
gates of a transmission-gate H-bridge, and the six branches sum their
windows into the load, each from its own magnitude rail, with weights 0.22,
-0.69, 1, -1, 0.69 and -0.22. A seventh stage shorts the load when the pulse
ends. tau is set by the switch-gate voltage ``vw`` of the delay cells, which
a 5-bit rppd resistor-string DAC gives per part, so f0 = 1/(2 tau) is trimmed
to 7.0 GHz on each part. No static current flows through the pulse chain.

The control block ``trim_ctrl`` holds the trim code and the enable behind a
write-only serial port. The delay line with its baluns is drawn from the
kit's own devices, and every whole-circuit figure below simulates its
extracted netlist (capacitance) with the schematics of the other blocks.
Unless a figure names another run, it comes from ``.ci/run`` on a clean clone of commit 91a4570 on 2026-12-23 (``signoff run signoff/korlith.toml``). Figures of the
real-number model say so, and the others are transistor simulations.

2 Ports
=======

The macro ``korlith`` has the ports below.

.. list-table::
   :header-rows: 1
   :widths: 14 12 74

   * - Port
     - Direction
     - Function
   * - ``trig``
     - input
     - A rising edge fires one pulse while ``en`` is high. Low time at least
       1 ns, up to 200 MHz.
   * - ``en``
     - input
     - Sampled at each rising edge of ``trig``. Low holds the line in reset
       once it is idle, so a pulse is fired whole or not at all.
   * - ``code0`` to ``code4``
     - input
     - Trim code, code 0 gives the shortest tau.
   * - ``vm1`` to ``vm6``
     - supply
     - Magnitude rails, 0.238, 0.745, 1.08, 1.08, 0.745 and 0.238 V, the
       weights times the lowest supply. Never above ``vdd_drv``.
   * - ``outp``, ``outn``
     - output
     - Differential pulse to the pads.
   * - ``vdd``
     - supply
     - 1.2 V for the trigger input, delay line, baluns and DAC.
   * - ``vdd_drv``
     - supply
     - 1.2 V for the edge drivers and the bridge. From the same source as
       ``vdd``, joined to it on the board, and never below the top rail.
   * - ``vss``
     - ground
     - Common ground.

The control block ``trim_ctrl`` has the ports below.

.. list-table::
   :header-rows: 1
   :widths: 14 12 74

   * - Port
     - Direction
     - Function
   * - ``rst_n``
     - input
     - Asynchronous reset, active low. Gives code 16, ``en`` low and ``pol``
       low.
   * - ``sclk``, ``csb``, ``sdi``
     - input
     - Write-only serial port, 8 bits MSB first, up to 20 MHz. A word is
       shifted in on rising ``sclk`` while ``csb`` is low and applied when
       ``csb`` rises. A word of other than 8 bits is discarded.
   * - ``code[4:0]``, ``en``, ``pol``
     - output
     - To the macro. Word bit 7 is ``en``, bits 4 to 0 the code, bits 6 and 5
       are ignored. ``pol`` is held low.

3 Operation
===========

The supplies ``vdd`` and ``vdd_drv`` come from one source on separate pads
and ramp together, and the rails must rise only after both are up and fall
before them. Otherwise the rails forward-bias the bridge's PMOS wells, or
undriven edges turn branches on. With the permitted order the antenna stays
within 1.06 mV and the supplies settle at 2.2 to 13.7 uA (``powerup``, every
corner).

``vdd`` and ``vdd_drv`` must be joined on the board, so that they differ by
at most 4 mV at the pads, and ``vdd_drv`` must never fall below the top
rail, 1.08 V. The first stage of each edge driver runs on ``vdd_drv`` while
its input edges come from the baluns on ``vdd``, so a split moves EP against
EPN by 0.3 ps per mV at typical and 0.5 ps per mV at slow_cold, and the
pulse at the slow corners loses 14 to 18 mV per mV of split. With ``vdd``
10 mV above ``vdd_drv`` the trimmed pulse falls from 0.918 to 0.740 Vpp at
slow_cold (code 7) and from 0.863 to 0.724 Vpp at slow_hot (code 4); at
20 mV the trim at slow_cold gives 0.720 Vpp (``runs/crossings_supply.txt``,
extracted line). At the 4 mV limit the trim gives 6.96 to 7.08 GHz and 0.851
to 1.254 Vpp over the split corners and power-up is met
(``runs/crossings_split_4mv.txt``).

``en`` must be high 1 ns before the rising edge of ``trig`` that it enables.
``trigger`` fires six whole lobes with ``en`` raised 1 ns ahead, and none
with ``en`` low, at slow_hot with code 31 and at fast_cold with code 0. ``en``
falling 100 ps or 1 ns after an accepted edge leaves that pulse whole, and
no pulse follows without a new edge.

After a step from code 16 to 24, ``vw`` settles to within a quarter of a
code step in 0.76 us at slow_cold, the worst corner (``dac_step``). Larger
steps take longer. The settling of a full-scale step is not measured, so
codes must not be sequenced on 0.76 us.

4 Results
=========

The table below gives every row of the specification at the corners where
it is judged, with the extracted delay line and the schematics of the other
blocks. Rows that miss stand in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 30 16 38 16

   * - Row
     - Limit
     - Result
     - Status
   * - Six alternating lobes at code 16, typical and every corner (``pulse``)
     - 6
     - 6 at all five corners
     - met
   * - f0 at the code the model's search picks (``trim``)
     - 6.72 to 7.28 GHz
     - 6.965 (typical), 7.010 (slow_cold), 7.148 (slow_hot), 6.965
       (fast_hot), 7.045 GHz (fast_cold)
     - met
   * - Differential output (``trim``)
     - at least 0.8 Vpp
     - 1.246, 0.918, 0.864, 1.272, 1.331 V in the same order
     - met
   * - Stretch: differential output at typical (``trim``)
     - 1.2 Vpp
     - 1.246 V
     - met, stretch
   * - 10 dB bandwidth (``trim``)
     - at least 3.5 GHz
     - 4.81, 4.77, 4.78, 4.72, 4.80 GHz
     - met
   * - Idle supply current at fast_hot (``idle``)
     - at most 20 uA
     - 14.98 uA
     - met
   * - Energy per pulse at 200 MHz, typical (``energy``)
     - at most 40 pJ
     - 39.34 pJ
     - met
   * - tau mismatch, 3 sigma before trim (``tau_mc``)
     - at most 6 %
     - 10.5 %
     - missed, out of reach within the energy and range rows
   * - Model against transistors at the picked code (``trim``)
     - within 3 %
     - +0.50, -0.05, -0.64, -0.14, -0.32 %
     - met
   * - f0 and model at three crossings of supply and temperature
       (``trim_crossings``)
     - 6.72 to 7.28 GHz, within 3 %
     - 7.013 and +0.12 % (ff, 1.08 V, 85 C), 7.054 and +0.22 % (ff, 1.08 V,
       -20 C), 6.966 GHz and +0.84 % (ss, 1.32 V, -20 C)
     - met
   * - Control logic bench and reset test (``logic``)
     - no failure, no unknown output
     - 0 and 0
     - met
   * - Flow of ``trim_ctrl`` (``flow``)
     - slack at least 0 ns, no routing violation
     - 20.01 ns setup, 0.127 ns hold, 0 violations
     - met

5 Pulse after trim
==================

The trim testbench runs the DAC table and the windows at the switch gates
with ``vw`` and ``vwp`` on the DAC's decoupling, fits the model's parameters
on that run, runs the production trim search on the model, and fires the
whole circuit at the code that the search picks and at three codes either
side. The table below gives the pulse at the picked code per corner, with
the model's f0 error there and three codes either side, its Vpp error, and
the spread of the six windows at the switch gates.

.. list-table::
   :header-rows: 1
   :widths: 12 7 9 9 10 11 11 11 10 10

   * - Corner
     - Code
     - f0, GHz
     - Vpp, V
     - 10 dB band, GHz
     - Model f0 error, %
     - At code - 3, %
     - At code + 3, %
     - Model Vpp error, %
     - Window spread, %
   * - typical
     - 14
     - 6.965
     - 1.246
     - 4.81
     - +0.50
     - +0.35
     - +0.57
     - +1.9
     - 2.1
   * - slow_cold
     - 7
     - 7.010
     - 0.918
     - 4.77
     - -0.05
     - -0.51
     - -0.15
     - -8.6
     - 16.4
   * - slow_hot
     - 4
     - 7.148
     - 0.864
     - 4.78
     - -0.64
     - -1.82
     - -0.50
     - -1.0
     - 18.3
   * - fast_hot
     - 21
     - 6.965
     - 1.272
     - 4.72
     - -0.14
     - +0.03
     - -0.19
     - -0.6
     - 2.9
   * - fast_cold
     - 24
     - 7.045
     - 1.331
     - 4.80
     - -0.32
     - -0.23
     - -0.32
     - -0.9
     - 4.3

The trim is also judged at three crossings of supply and temperature that
no sign-off corner holds (``trim_crossings``, passives on the process's
side). The table below gives the pulse at the picked code there.

.. list-table::
   :header-rows: 1
   :widths: 24 10 12 12 16

   * - Crossing
     - Code
     - f0, GHz
     - Vpp, V
     - Model f0 error, %
   * - ff, 1.08 V, 85 C
     - 13
     - 7.013
     - 1.188
     - +0.12
   * - ff, 1.08 V, -20 C
     - 15
     - 7.054
     - 1.252
     - +0.22
   * - ss, 1.32 V, -20 C
     - 15
     - 6.966
     - 1.247
     - +0.84

f0 after trim lies within 2.2 % of 7.0 GHz at every sign-off corner. Run
once at all eight crossings of the supply and temperature ranges with tt,
ss and ff transistors, the trim gives 6.839 to 7.054 GHz, within 2.3 %, with
the model within 1.2 % of the transistors at the picked code and three
codes either side (``runs/crossings_trim.txt``). At the slow corners the
trimmed codes give windows of 60 to 72 ps, and neighbouring switch gates
stay above half swing together for up to 50 ps (27.5 ps at typical), so the
branches fight through the bridge during the make-before-break overlap. The
windows there spread by 16 to 18 %, because the chains are trimmed at code
16 (Section 13). The plots below show the trimmed pulse and its spectrum at
every corner, f0 after trim against the row's band, and the mean tau at the
switch gates against the code (``make figures``).

.. image:: figures/pulse_corners.png

.. image:: figures/trim_corners.png

6 Drift after trim
==================

A part trimmed at 1.2 V and 27 C keeps its code as supply and temperature
move, and ``vw`` is a fraction of ``vdd`` while the line runs on ``vdd``, so
f0 moves by 1.2 to 1.4 % per 1 % of supply. The table below gives the
typical part at its trimmed code 14 with both supplies moved together
(``make drift``, ``runs/drift.txt``, extracted line).

.. list-table::
   :header-rows: 1
   :widths: 28 14 14 14 14

   * - Condition
     - f0, GHz
     - Change
     - Vpp, V
     - 10 dB band, GHz
   * - 1.20 V, 27 C
     - 6.965
     - 
     - 1.246
     - 4.809
   * - 1.08 V, 27 C
     - 6.004
     - -13.8 %
     - 1.257
     - 4.260
   * - 1.32 V, 27 C
     - 7.798
     - +12.0 %
     - 1.209
     - 5.268
   * - 1.20 V, -20 C
     - 7.279
     - +4.5 %
     - 1.237
     - 5.036
   * - 1.20 V, 85 C
     - 6.588
     - -5.4 %
     - 1.234
     - 4.523

f0 stays within 4 % of 7.0 GHz from 1.169 to 1.245 V at 27 C, and from
-20 C to about 65 C at 1.2 V (both interpolated between the points above).
Outside these bands the part must be trimmed again at its operating supply
and temperature. A line whose tau does not follow the supply is later work.

7 Matching before trim
======================

``tau_mc`` runs the extracted line with its baluns and the DAC at code 16
over 30 fixed-seed mismatch samples at typical. (tau6 - tau1) / mean tau is
-1.64 % on average, and its mean plus or minus three sigma spans -10.5 to
7.2 %, against the specification's 6 %. The worst of the fifteen pairs of
cells reaches 13.96 % (cells 1 and 2). The row stands unmet, out of reach
within the energy and range rows. Three sizings of the line are recorded
with their energy (``runs/line_trade.txt``), and a split of the variance over
the same 30 seeds (``make mismatch-split``) gives a worst pair of 11.28 % from
the kit's threshold and mobility terms alone and 11.62 % from its length and
width terms alone, which carry 62 % of the neighbouring variance. The kit
draws its length and width errors per device instance whatever the size, so
only more separately drawn devices average them, and the threshold term then
needs about 3.7 times the timing devices' gate area, about three times the
line's 11 pJ at equal tau. Longer channels instead move slow_hot code 0 out
of range (design note 6.2). The trim
removes the common part of this spread, and on the model, with each tau
drawn with the sigma that ``tau_mc`` gives, 200 parts of every corner trim
to within 4 % of 7.0 GHz (``make yield``). ``tau_mc`` reads the edges at the
baluns, so that yield leaves out the mismatch of the edge drivers and pulse
gates.

.. image:: figures/tau_mismatch.png

8 Energy and idle current
=========================

The table below gives the energy and current figures.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - Result
     - Limit
     - Testbench, corner
   * - Energy per pulse at 200 MHz, all supplies and rails
     - 39.34 pJ
     - 40 pJ
     - ``energy``, typical
   * - Of which from ``vdd``, ``vdd_drv`` and the rails
     - 11.14, 24.39 and 3.81 pJ
     - 
     - ``energy``, typical
   * - The same total, read on the chip side of the bond wires
     - 39.29 pJ
     - 
     - ``energy``, typical
   * - Idle current, all supplies and rails
     - 14.98 uA
     - 20 uA
     - ``idle``, fast_hot
   * - Rail droop during a window
     - 12.7 % at most
     - 15 %
     - ``energy``, every corner

Energy is read at the ideal sources, which supply every coulomb that reaches
the chip, over four pulses at 200 MHz. The rails at the lowest supply raised
it from 38.6 to 39.34 pJ, which leaves 0.66 pJ under the row. The next
picojoule would come from the edge drivers on ``vdd_drv``, where about 70 %
of the energy charges the pulse-gate inputs (design note 3.19).

9 Trim procedure
================

The trim procedure is ``korlith.trim``. On a part it writes a code through
``trim_ctrl``, waits 2 us for ``vw`` to settle, captures a pulse and takes f0
as the centre of the -10 dB band of its energy spectrum. It bisects the code
range for 7.0 GHz, with f0 falling as the code rises, and measures an end
code only when the bracket reaches it. It then compares the two codes around
the target and keeps the nearer. It raises an error for a target beyond
either end, for a pair of measured codes whose f0 does not fall, and for a
capture that holds NaN or is cut short. A part takes five to seven
captures, each after 2 us of settling.

The DAC taps step tau evenly in log tau, each step sized on the corner whose
tau rises most at that code. The largest step at the switch gates is 4.24 to
4.69 % over the corners (``trim``, worst at fast_hot) against the 3.5 % row.
Code 31 must reach 76.5 ps at fast_cold and code 0 cannot go below slow_hot's
floor of 62 ps, so 31 steps span a ratio of 3.04 at slow_hot, at least
3.66 % each. The step at the code that the search picks is 2.7 to 3.6 %.

10 Model
========

The real-number model ``model/korlith.sv`` computes the start of every
window, t(n) = t_trig + d0 + tau(1, c) + ... + tau(n - 1, c), and its stop,
t(n) + w(n, c), from the windows measured at the switch gates with ``vw``
and ``vwp`` on the DAC's decoupling. EP(n) is taken as a trapezoid with the
measured rise and fall ramps, and branch n conducts the share c(n) of the
time that EP(n) stands above a fitted share of its swing. The antenna
follows

   v = h_out * sum(s(n) vm(n) G(n) c(n)) / (1 + sum(G(n) c(n))),

with s(n) the sign of the branch, vm(n) its rail, G(n) its conductance in
units of the load, one per rail kind, and h_out a fixed-step difference
equation with two poles and four zeros. Two branches conducting together
therefore give the weighted mean of their rails, as the bridge does during
the make-before-break overlap. The windows, ramps and delays come from the
window run at twelve codes, interpolated between them, and the share, the
conductances and h_out are fitted on the antenna of the same run, so every
parameter comes from the trim testbench's block runs at the same corner.

The table in Section 5 gives the model's errors. Its f0 lies within
-0.64 to +0.50 % of the transistors at the picked code at every sign-off
corner, within -1.82 to +0.57 % three codes either side, and its Vpp within
-8.6 to +1.9 %. Scored offline against the window run's own pulses, its
Vpp runs 14 to 16 % low at slow_cold codes 10 to 16, where the lobes grow
with the window more than a fixed h_out follows (``runs/model_forms.txt``,
form H). The window run's mean tau lies within 0.95 % of the
whole circuit's at the picked code. At tt, 1.08 V, -20 C the model's Vpp
misses by 10.6 % at the picked code (``runs/crossings_trim.txt``).
On the model, a 200 MHz train of pulses at each corner's trimmed code keeps
f0 within 0.003 GHz of the single pulse, with a 10 dB band of 4.67 to
4.86 GHz (``make spectra``, ``runs/spectra.txt``, parameters of the same run).

11 Control logic and its flow
=============================

``trim_ctrl`` is an 8-bit shift register and a saturating bit count clocked
by ``sclk``, and an output register loaded on ``csb`` rising after exactly
eight bits. The stock OpenROAD flow of the kit places and routes it with the
slow and fast Liberty corners and a 5 % derate, ``sclk`` at 20 MHz and
``csb`` as a frame clock (``flow``). The worst setup slack is 20.01 ns and
the worst hold slack 0.127 ns, with no routing violation. The kit's Liberty
corners (1.08 V at 125 C and 1.32 V at -40 C) lie beyond the specification's
temperature range, so these figures are conservative. The bench around
the model writes all 32 codes, fires a pulse after each, and checks that
f0 falls as the code rises, that no pulse comes with ``en`` low, and that
words of 7, 9 and 16 bits and a word cut by reset are discarded
(``logic``, 0 failures). The reset test finds no unknown output.

12 Drawn delay line
===================

The delay line with its baluns is drawn by ``layout/delay_line.py`` from the
kit's own device cells (11016 um2). It passes the kit's DRC with no error
and LVS against its schematic (``signoff run signoff/delay_line.toml``,
SIGNOFF PASS), and tau of cell 3 at code 16 lies within its own row at
every corner.

.. image:: figures/delay_line_layout.png

13 Open rows
============

Every row that misses stands in ``signoff/pending`` with its figure. Of the
specification's rows only the mismatch before trim misses, out of reach
within the energy and range rows (Section 7). The rows of the project's own
that miss are the spread of the windows at the slow corners' trimmed codes
(16.4 and 18.3 %) and at code 0 (21.5 to 25.5 %) and at code 31 at typical
and fast_cold (6.09 and 6.45 %) against 6 %, the rail skew of the line at codes
16 and 31 (up to 19.8 ps against 3 ps) and its rise against fall delay there
(up to 23.7 ps against 6 ps), the largest trim step (4.24 to 4.69 % against
3.5 %), the mid-rail branch's resistance and the lobe per rail volt at
slow_cold (50.4 ohm and 23.9 %), and the rows of ``bridge`` fed with
kit-buffer edges at the slow corners. The crossings that miss rows are
listed there too: the skewed process corners, the supplies 4 mV apart, and
the trim at the crossings of supply and temperature, where the windows at
the picked code spread by 6.4 to 7.5 % on the lowest supply with tt or ff
transistors and the model's Vpp misses by 10.6 % at tt, 1.08 V, -20 C.

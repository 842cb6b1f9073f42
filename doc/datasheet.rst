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
Unless a figure names another run, it comes from ``signoff run
signoff/korlith.toml`` in ``make test`` at commit 76b10a0 on 2026-12-22,
which ``.ci/run`` on a clean clone repeated with the same figures. Figures of
the real-number model say so, and the others are transistor simulations.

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
     - Magnitude rails, 0.22, 0.69, 1.0, 1.0, 0.69 and 0.22 V, never above
       ``vdd_drv``.
   * - ``outp``, ``outn``
     - output
     - Differential pulse to the pads.
   * - ``vdd``
     - supply
     - 1.2 V for the trigger input, delay line, baluns and DAC.
   * - ``vdd_drv``
     - supply
     - 1.2 V for the edge drivers and the bridge.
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

The supplies ``vdd`` and ``vdd_drv`` ramp together, and the rails must rise
only after both are up and fall before them. Otherwise the rails
forward-bias the bridge's PMOS wells, or undriven edges turn branches on.
With the permitted order the antenna stays within 1.06 mV and the supplies
settle at 2.2 to 13.7 uA (``powerup``, every corner).

``en`` must be high 1 ns before the rising edge of ``trig`` that it enables.
``trigger`` fires six whole lobes with ``en`` raised 1 ns ahead, and none
with ``en`` low, at slow_hot with code 31 and at fast_cold with code 0. ``en``
falling 100 ps or 1 ns after an accepted edge leaves that pulse whole, and
no pulse follows without a new edge.

After a change of code ``vw`` settles within 0.76 us at slow_cold, the worst
corner (``dac_step``), against 2 us that the trim procedure waits.

4 Results
=========

The table below gives every row of the specification at the corners where
it is judged. The figures come from ``signoff run signoff/korlith.toml`` in ``make test`` at commit 76b10a0 on 2026-12-22, with the extracted delay line and the schematics of the other blocks, unless a figure names the model. Rows that miss stand in ``signoff/pending``.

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
     - 7.01 (typical), 7.26 (slow_cold), 7.39 (slow_hot), 6.80 (fast_hot),
       6.69 GHz (fast_cold)
     - missed at slow_hot and fast_cold
   * - Differential output (``trim``)
     - at least 0.8 Vpp
     - 1.093, 0.659, 0.634, 1.153, 1.219 V in the same order
     - missed at slow_cold and slow_hot
   * - Stretch: differential output at typical (``trim``)
     - 1.2 Vpp
     - 1.093 V
     - missed, stretch
   * - 10 dB bandwidth (``trim``)
     - at least 3.5 GHz
     - 4.72, 4.54, 4.61, 4.54, 4.49 GHz
     - met
   * - Idle supply current at fast_hot (``idle``)
     - at most 20 uA
     - 14.9 uA
     - met
   * - Energy per pulse at 200 MHz, typical (``energy``)
     - at most 40 pJ
     - 38.6 pJ
     - met
   * - tau mismatch, 3 sigma before trim (``tau_mc``)
     - at most 6 %
     - 10.5 %
     - missed, out of reach within the energy row
   * - Model against transistors (``trim``)
     - within 3 %
     - 0.01, -4.38, -4.91, 2.97, 5.13 %
     - missed at three corners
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

The trim testbench runs the DAC table, the windows at the switch gates and
one branch per rail value at the corner, writes the model's parameters,
runs the production trim search on the model, and fires the whole circuit
at the code that the search picks. The table below gives that pulse per
corner. The figures come from ``signoff run signoff/korlith.toml`` in ``make test`` at commit 76b10a0 on 2026-12-22, with the extracted delay line and the schematics of the other blocks, unless a figure names the model.

.. list-table::
   :header-rows: 1
   :widths: 14 10 12 12 16 14 22

   * - Corner
     - Code
     - f0, GHz
     - Vpp, V
     - 10 dB band, GHz
     - Model f0, GHz
     - Step at the code, %
   * - typical
     - 14
     - 7.01
     - 1.093
     - 4.72
     - 7.02
     - 2.95
   * - slow_cold
     - 6
     - 7.26
     - 0.659
     - 4.54
     - 6.94
     - 1.79
   * - slow_hot
     - 3
     - 7.39
     - 0.634
     - 4.61
     - 7.03
     - 1.72
   * - fast_hot
     - 22
     - 6.80
     - 1.153
     - 4.54
     - 7.01
     - 2.38
   * - fast_cold
     - 26
     - 6.69
     - 1.219
     - 4.49
     - 7.03
     - 2.60

The model reaches 7.0 GHz within 0.06 GHz at every corner, so the misses
of f0 after trim at slow_hot and fast_cold are the model's error there
(Section 9). At the slow corners neighbouring windows overlap by 39 to 51 ps
at the switch gates, the branches fight through the bridge, and the output
falls to 0.63 to 0.66 Vpp. The plots below show the trimmed pulse and its
spectrum at every corner, f0 after trim against the row's band, and the
mean tau at the switch gates against the code (``make figures``).

.. image:: figures/pulse_corners.png

.. image:: figures/trim_corners.png

6 Matching before trim
======================

``tau_mc`` runs the extracted line with its baluns and the DAC at code 16
over 30 fixed-seed mismatch samples at typical. (tau6 - tau1) / mean tau is
-1.64 % on average, and its mean plus or minus three sigma spans -10.5 to
7.2 %, against the specification's 6 %. The worst of the fifteen pairs of
cells reaches 13.96 % (cells 1 and 2). Three sizings of the line are
recorded with their energy (``runs/line_trade.txt``), and 6 % needs about
five times the line's devices, about 50 pJ, so the row stays open. The trim
removes the common part of this spread, and on the model, with each tau
drawn with the sigma that ``tau_mc`` gives, 200 parts of every corner trim
to within 4 % of 7.0 GHz (``make yield``). ``tau_mc`` reads the edges at the
baluns, so that yield leaves out the mismatch of the edge drivers and pulse
gates.

.. image:: figures/tau_mismatch.png

7 Energy and idle current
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
     - 38.6 pJ
     - 40 pJ
     - ``energy``, typical
   * - The same, read on the chip side of the bond wires
     - 38.5 pJ
     - 
     - ``energy``, typical
   * - Idle current, all supplies and rails
     - 14.9 uA
     - 20 uA
     - ``idle``, fast_hot
   * - Rail droop during a window
     - 13.1 % at most
     - 15 %
     - ``energy``, every corner

Energy is read at the ideal sources, which supply every coulomb that reaches
the chip, over four pulses at 200 MHz.

8 Trim procedure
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
tau rises most at that code. The largest step at the switch gates is 3.88 to
4.51 % over the corners (``trim``, worst at fast_hot) against the 3.5 % row.
Code 31 must reach 76.5 ps at fast_cold and code 0 cannot go below slow_hot's
floor of 62 ps, so 31 steps span a ratio of 3.04 at slow_hot, at least
3.66 % each. The step at the code that the search picks is 1.7 to 3.0 %.

9 Model
=======

The real-number model ``model/korlith.sv`` computes the edge times
t(n) = t_trig + d0 + tau(1, c) + ... + tau(n, c) from the windows measured
at the switch gates, shapes each window with the measured ramps of EP(n) and
the conduction of its rail value's gate, sums the signed lobes
s(n) A(vm(n)) g(t) and passes them through h_out, a fixed-step difference
equation fitted to one branch's response into the pad network. Every
parameter comes from the trim testbench's block runs at the same corner, so
the model holds no figure of its own.

The table in Section 5 gives the model's f0 at the picked code. The model
agrees with the transistors within 0.01 % at typical and 2.97 % at
fast_hot, but lies 4.9 % and 4.4 % under them at slow_hot and slow_cold and
5.1 % over at fast_cold, because it adds neighbouring lobes where the
branches in fact fight through the bridge during the make-before-break
overlap. A search on transistor captures at typical picked the same code as
the model's search (``runs/trim_check.txt``, before the taps were moved).
On the model, a 200 MHz train of pulses at each corner's trimmed code keeps
f0 within 0.003 GHz of the single pulse with a 10 dB band of 4.57 to
4.83 GHz (``make spectra``, ``runs/spectra.txt``).

10 Control logic and its flow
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

11 Drawn delay line
===================

The delay line with its baluns is drawn by ``layout/delay_line.py`` from the
kit's own device cells (11016 um2). It passes the kit's DRC with no error
and LVS against its schematic (``signoff run signoff/delay_line.toml``,
SIGNOFF PASS), and tau of cell 3 at code 16 lies within its own row at
every corner.

.. image:: figures/delay_line_layout.png

12 Open rows
============

Every row that misses stands in ``signoff/pending`` with its figure. Besides
the specification's rows above, the rows of the project's own that miss are
the spread of the windows at code 0 (21 to 25 %) and at code 31 at typical
and fast_cold (6.05 and 6.51 %) against 6 %, the rail skew of the line at
codes 16 and 31 (up to 19.8 ps against 3 ps) and its rise against fall
delay there (up to 23.7 ps against 6 ps), f0 at code 0 at fast_hot (5.53 GHz
against 7.3 GHz), the largest trim step, the 0.69 V branch's resistance and
lobe per volt at slow_cold, and the rows of ``bridge`` fed with kit-buffer
edges at the slow corners.

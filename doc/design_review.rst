======================================
Korlith design review findings
======================================

1 Scope
=======

The architecture of the macro was read against the specification by
reviewers who had no part in it, each with a concrete failing case for every
finding. Two findings (P1, P2) came from short runs of plain inverter chains
on the kit before the review. The first transistor-level cut was then
simulated at the five corners and read against the plan (B1 to B8), three
cases from a second reading of the plan were checked against it (C1 to C3),
the revised plan was read once more (D1 to D8), and its hardest budgets were
tried on copies of the first cut (E1 to E3). Once every part was built, the
whole design was read again against its runs (F1 to F9). No limit of the
specification was eased.

Every result below names the testbench or row that made it. All are
schematic simulations unless the extracted delay line is named. Rows are
those of ``signoff/korlith.toml`` and ``signoff/delay_line.toml``, and a row
that misses stands in ``signoff/pending`` with its figure.

2 Findings before the first cut
===============================

The table lists each finding of the plan, the fix in the design and the
testbench that covers it.

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 27 32

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test and result
   * - P1
     - Two inverters in series per delay cell cannot go below about 85 ps at
       ss and 1.08 V, even unloaded, against tau = 68 ps.
     - serious
     - One inverting pseudo-differential stage per tau.
     - Row ``range_code0`` (``pulse``, f0 of the whole circuit at code 0,
       every corner). Met at both ends on the extracted line: 7.71 GHz or more at code 0 and 5.78 GHz or less at code 31 (``range_code31``).
   * - P2
     - A 67 ps pulse fed through fan-out-of-three inverters vanishes after
       two stages at the slow corners.
     - serious
     - Only edges are buffered. Pulses are formed in the last driver stage
       at the switch gates (``pulse_gate``, B1).
     - Rows ``branch_gate_swing_*`` at slow_cold (EP peak within its
       window): 95.2, 97.4 and 94.4 %, met.
   * - R1
     - An NMOS switch loads rising nodes only, so tau alternates from cell to
       cell and the end-to-end mismatch reaches 30 to 118 %.
     - serious
     - NMOS-switched cap_cmim at ``vw`` on the rail that idles low,
       PMOS-switched cap_cmim at ``vwp`` on the rail that idles high, rails
       swapped between cells, keepers that hold the rails together.
     - ``pulse`` rows on rail skew and rise minus fall at codes 0, 16
       and 31, every corner, measured on the pulse testbench's own runs. On the extracted line code 0 meets both (1.5 and 2.5 ps); codes 16 and 31 miss, with rail skew up to 8.3 and 19.8 ps and rise minus fall up to 7.6 and 23.7 ps (design note 1.13).
   * - R2
     - Edges taken from one rail accumulate mismatch along the line
       (3 sigma of 16 % at slow).
     - serious
     - Locked rails, each edge the crossing of the rails, baluns sized for
       matching.
     - Rows ``tau_mismatch`` and ``tau_pair_*`` (``tau_mc``, 30 fixed-seed
       samples). Missed: 10.5 % at three sigma on the extracted line, worst pair 13.96 %, out of reach (F7).
   * - R3
     - A NOR combiner cannot form the pulse within tau at the slow corners.
     - serious
     - First fixed by series switch pairs in the bridge, which B1 showed to
       fail. The pulse is now formed by a NOR and a NAND per branch whose
       stop inputs lag by about one gate ramp (E1).
     - ``branch`` and ``bridge`` at slow_cold: EP within 10 % of the rail
       (94.4 % or more) and 0.853 Vpp (row ``bridge_vpp``, met at slow_cold,
       0.769 V at slow_hot).
   * - R4
     - With vdd_drv and the rails up and vdd at 0, undriven edges turn every
       branch on. Rails above vdd_drv forward bias the PMOS wells.
     - serious
     - Supply order stated. ``en`` low holds the line in reset without a
       latch.
     - Rows ``powerup_output_quiet`` and ``powerup_idle_current`` at every
       corner, permitted order with ``trig`` high. The forbidden order
       (rails with vdd_drv, vdd off) is printed by ``powerup``. Met at every corner: at most 1.06 mV and 13.7 uA.
   * - R5
     - ``trig`` high for 300 ps ends the window early and gives 4 or 5 lobes;
       a 300 ps low time shorts lobe 1.
     - serious
     - ``trigger_input`` is a one-shot. ``trig`` rising starts the line, E6
       ends it, and ``trig`` is ignored until the line is idle.
     - Rows ``trigger_short_high`` and ``trigger_short_low``, each at
       slow_hot with code 31 and at fast_cold with code 0: six lobes each.
   * - R6
     - Bisection keeps a neighbouring code instead of the nearer one. Errors
       return code 0 or 31 silently.
     - serious
     - Keep the nearer of the two codes around the target. Raise on a target
       out of range, a table that is not monotonic and a NaN or truncated
       capture.
     - ``tests/test_trim.py`` and ``tests/test_spectrum.py``. The search now
       bisects before it measures an end code, so a fast part's degenerate
       code 0 is not captured, and still raises beyond either end.
   * - R7
     - ``vw`` is driven from about 100 kohm and settles in about 0.7 us, so a
       search on a real part reads stale codes.
     - serious
     - Settling time stated (2 us). The trim procedure waits after each
       write.
     - Row ``dac_settling`` at slow_cold, code 16 to 24 with the idle line as
       load. 0.764 us at slow_cold, met. Triggers at 200 MHz during the step are not simulated,
       because 2 us of pulses is far beyond the run time of CI.
   * - R8
     - A load node that idles high keeps charging through the subthreshold
       switch, so the first pulse after a long idle is slow.
     - serious
     - Both plates of every load rest at a full rail while the line is idle.
     - Row ``idle_time`` on the line alone, bounded time step: 0.31 and 0.35 % at typical and fast_hot, met.
   * - R9
     - The decoupling first planned does not fit the core, leaks at fast_hot
       and rings into the next pulse.
     - serious
     - Damped thick-oxide MOS with cap_cmim above it, about 10 pF and an
       rppd damping resistor per rail.
     - Rows ``idle_current`` at fast_hot and ``rail_droop`` at every
       corner. 14.98 uA at fast_hot, met. Rail droop 8.0 to 12.7 %, met.
   * - R10
     - vdd_drv droop stretches the later windows, which a table of the line
       alone does not see.
     - serious
     - Windows measured at the switch gates in the whole circuit, per code.
     - Rows ``window_spread_code*`` (``pulse``), the window run of ``trim``
       that gives the model its tau(n, c), and row ``model_agreement``. With
       the chains trimmed in the whole circuit the spread at code 16 is 1.0
       to 3.1 %, met; code 0 misses at 21.5 to 25.5 % and code 31 at 6.09
       and 6.45 % (typical, fast_cold). The model meets 3 % at the picked
       code at every corner (F1, F2).
   * - R11
     - The short stage loads the end edges unlike the inner ones.
     - minor
     - Every balun output drives the same first driver stage and one kit
       inverter. Each driver chain is sized to its own load after that.
     - Row ``ep_epn_skew``. 1.9 to 3.7 ps over the corners, met.
   * - R12
     - 32 codes at 20 s each make the trim testbench 13 minutes per corner.
     - minor
     - One transient with ``vw`` stepped between triggers at 12 codes, plus
       a DC table of the DAC.
     - CI wall time in ``runs/ci_wall_time.txt``.

3 Findings on the first cut
===========================

The first cut was simulated at the five corners and read against the plan.

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 27 32

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test and result
   * - B1
     - Series switch pairs put the middle node of every finished branch on
       the outputs, so the output capacitance grows from 0.6 to 2.5 pF
       during the pulse. Vpp 0.58 V typical, 0.37 V at slow_cold.
     - serious
     - One gate per side, driven by EP and EPN from the last driver stage,
       branches sized per rail value from a trade curve
       (``runs/branch_trade.txt``).
     - ``bridge`` 0.92 Vpp at slow_cold (row ``bridge_vpp``), whole circuit
       in row ``vpp_differential``. ``bridge`` gives 0.853 V at slow_cold and misses at slow_hot (0.769 V) with its kit-buffer edges; the whole circuit after trim gives 0.864 V at slow_hot, 0.918 V at slow_cold and 1.25 to 1.35 V elsewhere, met (F3).
   * - B2
     - The outputs' low-pass lowers f0 by 7 to 23 % and distorts the
       weights, so the trim cannot reach 7.0 GHz at slow_hot.
     - serious
     - B1, with the amplitude of each branch linear in its rail.
     - Row ``bridge_f0`` (7.05 to 7.20 GHz over the corners against 7.05 at
       typical, met) and ``branch_lobe_per_volt``. The lobe per rail volt spreads by 23.9 % at slow_cold against 10 %, missed, set by the mid-rail gate (D5).
   * - B3
     - Per-cell tau mismatch is 5 % sigma, dominated by the baluns.
     - serious
     - Skewed balun, each edge timed by one strong device split into two
       separately drawn devices; main inverters sized for matching.
     - Rows ``tau_mismatch`` and ``tau_pair_*``. Missed: 10.5 % at three sigma, worst pair 13.96 %, after three attempts (``runs/line_trade.txt``), out of reach (F7).
   * - B4
     - The windows at the driver outputs run from 56 to 72 ps in one pulse
       at slow_cold.
     - serious
     - Windows budgeted at the switch gates, chains sized to their own
       loads and trimmed over the five corners, five decoupling units on
       vdd_drv.
     - Rows ``window_spread_code0``, ``_code16``, ``_code31`` and
       ``bridge_window_spread``. At code 16 the whole circuit gives 1.0 to 3.1 %, met; code 0 misses (21.5 to 25.5 %), and ``bridge`` misses with its kit-buffer edges (8.9 to 12.8 %, design note 3.17).
   * - B5
     - The code range misses at both ends: 62.2 to 63.1 ps at slow_hot code
       0, 73.3 to 74.0 ps at fast_cold code 31.
     - serious
     - Range widened at both ends by the loads and the DAC span.
     - Rows ``range_code0`` and ``range_code31``, both met at every corner:
       7.71 GHz or more at code 0 (15.06 GHz at fast_hot, where the first
       rails gave a degenerate 5.53 GHz, design note 3.18) and 5.78 GHz or
       less at code 31.
   * - B6
     - ``rst`` follows ``en`` through a delay chain, so ``en`` falling just
       after an accepted trigger resets the line during the return wave.
     - serious
     - ``rst`` asserts only while the line is idle (busy flag from the flop
       output and E6).
     - Rows ``trigger_partial_pulses``, ``trigger_en_after_100ps`` and
       ``trigger_en_after_1ns``, each at slow_hot with code 31 and at
       fast_cold with code 0. With the first
       cut's trigger input restored, ``trigger`` at slow_hot gave 2 lobes at
       code 0 and none at code 31 for ``en`` falling 100 ps after the edge,
       so these rows fail when the case returns.
   * - B7
     - The testbenches of the first review carried no row, so CI did not
       run them.
     - serious
     - Every testbench carries rows at the corners where its failing case
       lives.
     - The CI output notes no testbench as not run.
   * - B8
     - The idle-time figure was a multiple of the maximum time step.
     - minor
     - Time step bounded so the figure resolves 0.2 %.
     - ``idle_time``, with a 2 ps grid during every forward wave.

4 Cases from a second reading of the plan
=========================================

Three cases were raised by reading the plan and the specification. Each was
checked on the circuit as it now stands.

.. list-table::
   :header-rows: 1
   :widths: 4 36 60

   * - No.
     - Case
     - Finding and test
   * - C1
     - The return edges at reset could reopen branches and emit a second
       pulse, and the one-shot could take the line as idle while earlier
       cells are still high.
     - The return is an ordered wave from the one-shot, E0 first and E6
       last, and the pulse gates are wired by polarity so that no EP rises
       on it. Rows ``repeat_lobes_fewest``, ``repeat_lobes_most`` and
       ``repeat_tail`` count lobes in every 5 ns period of five pulses at
       200 MHz until the next trigger, every corner. Met at every corner: six lobes in every period, at most 0.15 % of the peak from 2.4 ns after each trigger until the next.
   * - C2
     - The locked mismatch figure compares only the end cells, so an error
       shared by the end cells cancels.
     - Held. Rows ``tau_pair_*`` hold every one of the fifteen pairs of
       cells to 6 % at mean plus three sigma from the same samples.
   * - C3
     - Energy read at the ideal sources could miss charge supplied by the
       100 nF capacitors.
     - Does not hold for the testbenches as built. The 100 nF sit directly
       on the ideal sources (Section 5 of the architecture), so the sources
       supply every coulomb. ``energy`` also integrates power on the chip
       side of the bond wires. At typical the ideal sources give 39.34 pJ per pulse and the chip side of the bond wires 39.29 pJ.

5 Findings on the revised plan
==============================

The plan as revised after the first cut was read once more.

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 27 32

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test and result
   * - D1
     - ``en`` falling 150 ps after an accepted trigger, with ``rst`` gated by
       E6 alone, resets the cells after two lobes, and the held wave later
       fires a pulse with no trigger.
     - serious
     - Busy flag set by an accepted ``trig`` and cleared when E6 falls.
     - Rows ``trigger_no_late_pulse``, ``trigger_idle_after``,
       ``trigger_input_busy_reset`` and ``trigger_input_no_late_pulse``.
   * - D2
     - The matching budget did not add up for neighbouring cells.
     - serious
     - Budget split into cell delay, balun edge error and systematic part,
       with separately drawn devices where the schematic splits one.
     - ``tau_mc`` on the extracted line. Missed, as B3.
   * - D3
     - 31 steps of 2.5 % cannot span the corners' spread of tau.
     - serious
     - Step budget 3.5 %, taps equal in log tau.
     - Row ``trim_step``: 4.24 to 4.69 % over the corners on the extracted
       line with taps sized on the worst corner, missed. At least 3.66 % is
       needed at slow_hot with any spacing (design note 2.4).
   * - D4
     - A 40 ps gate ramp at slow_cold costs about 18 pJ of drivers.
     - serious
     - Branch sized from a measured trade curve of Vpp at slow_cold against
       energy at typical.
     - ``runs/branch_trade.txt``: 0.92 Vpp at slow_cold for 24.4 pJ of
       drive at the chosen point (``bridge``). Row ``energy_per_pulse``. 39.34 pJ at typical, met.
   * - D5
     - The 0.69 V transmission gate is weakest at slow_cold, so its lobes
       lose about a fifth.
     - serious
     - Rail gates sized at slow_cold.
     - Rows ``branch_resistance_mid`` and ``branch_lobe_per_volt``. Missed: 50.4 ohm and 23.9 % at slow_cold.
   * - D6
     - A stronger branch droops a 6 pF rail by about 23 %.
     - minor
     - About 10 pF per rail.
     - Row ``rail_droop`` at every corner. Five 41 um plates (12.6 pF) per rail, 8.0 to 12.7 % over the corners, met.
   * - D7
     - Three inverters invert, so a pulse gate wired by block names could
       form its pulse on the return wave.
     - minor
     - Pulse-gate ports named by the polarity they carry.
     - Rows ``repeat_lobes_most`` and ``bridge_after_pulse``.
   * - D8
     - A crossing balun still moves its edge by half a rail's skew.
     - minor
     - The skewed balun times each edge from one rail, so the rail skew of
       R1 enters the edge directly and is held by the rail-skew rows.
     - ``pulse`` rail-skew rows.

6 Feasibility findings
======================

The hardest budgets of the revised plan were tried on copies of the first
cut before the rebuild.

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 27 32

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test and result
   * - E1
     - With real NOR and NAND gates the 68 ps gate pulses at slow_cold are
       triangles, and the bridge gives 0.48 Vpp.
     - serious
     - Make-before-break: each stop edge delayed by about one gate ramp.
     - ``bridge`` 0.853 Vpp at slow_cold (row ``bridge_vpp``), EP peaks of
       94.4 % or more (rows ``branch_gate_swing_*``).
   * - E2
     - Doubling the cell and a skewed balun still leave 14.6 % on the worst
       pair.
     - serious
     - The trade of worst pair against line energy and slow_hot range is
       recorded for each attempt (``runs/line_trade.txt``).
     - Three attempts gave 15.4, 21.8 and 14.9 % on the worst pair for 6.1, 10.3 and 10.2 pJ of line energy. The split of the variance (F7) puts 6 % at about 3.7 times the timing devices' gate area, so it is out of reach within the energy and range rows (design note 6.2).
   * - E3
     - With the cheapest drive the 0.69 V lobes come out at 30 to 60 % of
       their weight at slow_cold, and f0 with 68 ps windows falls to
       4.83 GHz against 6.51 GHz at typical.
     - serious
     - Rail gates sized at slow_cold; the ``bridge`` testbench holds f0 at
       every corner.
     - Rows ``bridge_f0`` (7.05 to 7.20 GHz, within 5 % of 7.05 GHz at
       typical) and ``bridge_lower_edge`` (4.64 GHz or more), met at every
       corner.

7 Review of the built specification
===================================

Every part of the specification was built when the design was read again
as a whole: the whole circuit at five corners with the delay line drawn and
extracted, the model and the trim through it, the control logic with its
flow and the planted faults. ``.ci/run`` on a clean clone was green and
ended SIGNOFF OPEN. Vpp missed at the slow corners (0.634 V at slow_hot),
f0 after trim missed at slow_hot and fast_cold (7.39 and 6.69 GHz), the model
missed the transistors by -4.9 to +5.1 % at three corners, and tau mismatch
stood at 10.5 % at three sigma. The findings below come from that run's
outputs and from studies on copies with the extracted line. No limit was
eased. Figures in the last column come from ``.ci/run`` on a clean clone of commit
91a4570 unless they name another run.

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 27 32

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test and result
   * - F1
     - The model's window run biased ``vw`` and ``vwp`` through 1 kohm from
       ideal sources, without the DAC's 3 pF decoupling, so its windows were
       3 to 6 % short at code 31 and the model's f0 was off by 3 to 6 % at
       codes it was never judged on.
     - serious
     - The window run holds ``vw`` and ``vwp`` on the DAC's own 3 pF
       cap_cmim through 100 ohm; the DAC's settling stays with
       ``dac_settling``.
     - Rows ``window_tau_trimmed`` (window run against the whole circuit at
       the picked code, 1 %), ``model_agreement_minus3`` and
       ``model_agreement_plus3`` (3 %). The window run lies within -0.95 to
       -0.06 % of the whole circuit, met. Three codes either side of the pick
       the model is within -1.82 to +0.57 %, met.
   * - F2
     - The model summed independent lobes, but at the slow corners'
       trimmed codes neighbouring windows overlap by about 50 ps and the
       branches fight through the bridge. Its f0 lay 4.4 to 4.9 % low and
       its Vpp 73 to 76 % high there, so the search picked code 3 at
       slow_hot.
     - serious
     - Branches as conductances against the load, so that two conducting
       together give the weighted mean of their rails, fitted on the window
       run (design notes 9.1 and 9.5).
     - Rows ``model_agreement``, ``f0_trimmed`` and ``model_vpp_agreement``
       (10 %). f0 after trim 6.965 to 7.148 GHz, the model within -0.64 to
       +0.50 % and its Vpp within -8.6 to +1.9 %, all met.
   * - F3
     - Vpp at the slow corners, 0.634 V at slow_hot code 3: the PMOS-only
       gates of the 1.0 V rails lacked drive.
     - serious
     - Rails at 0.238, 0.745 and 1.08 V, the weights times the lowest
       supply, set once in ``benches/rails.sp`` (design note 3.19).
     - Rows ``vpp_differential``, ``vpp_stretch``, ``energy_per_pulse`` and
       the off gates' leakage in ``bridge_after_pulse``, ``repeat_tail``,
       ``idle_current`` and ``powerup``. 0.864 V at slow_hot, 0.918 V at
       slow_cold and 1.246 V at typical, met; 39.34 pJ, met with 0.66 pJ to
       spare; after-pulse 0.16 to 0.23 %, tail at most 0.15 %, idle current
       14.98 uA and power-up at most 1.06 mV and 13.7 uA, all met.
   * - F4
     - f0 after trim drifts with supply and temperature, since ``vw`` is a
       fraction of vdd and the line runs on vdd.
     - serious
     - Stated in the datasheet. A supply-independent line is later work.
     - ``make drift`` (``runs/drift.txt``): at code 14, f0 6.004 GHz at
       1.08 V and 7.798 GHz at 1.32 V, 7.279 GHz at -20 C and 6.588 GHz at
       85 C. Within 4 % of 7.0 GHz from 1.169 to 1.245 V and from -20 C to
       about 65 C.
   * - F5
     - vdd and vdd_drv were never set apart, though the balun edges on vdd
       feed first stages on vdd_drv.
     - serious
     - The datasheet states one source for both, joined on the board within
       4 mV, and vdd_drv never below the top rail.
     - Split crossings of ``pulse``, ``trim`` and ``powerup``
       (``runs/crossings_supply.txt``). A split moves EP against EPN by 0.3
       to 0.5 ps per mV, and at 20 mV the trim at slow_cold gives 0.720 Vpp.
       At 4 mV (``runs/crossings_split_4mv.txt``) the trim gives 6.96 to
       7.08 GHz and 0.851 to 1.254 Vpp, the model within 0.9 % and its Vpp
       within 9.6 %, met, and power-up is met; EP against EPN reaches
       5.83 ps at slow_cold, listed in ``signoff/pending``. Moving the drivers' first stage onto
       the baluns' supply is needed before a larger split.
   * - F6
     - The skewed process corners were never run, though the design leans on
       PMOS against NMOS balance.
     - serious
     - Run once outside CI; misses listed.
     - ``pulse``, ``branch`` and ``trim`` at mos_sf and mos_fs, 27 C,
       1.2 V (``runs/crossings_skewed.txt``). The trim gives 7.098 GHz at
       mos_sf and 6.934 GHz at mos_fs with the model within 0.9 %, met; the
       windows spread by 13.8 and 15.4 % at code 16 and by 14.7 and 17.7 %
       at the picked codes, listed in ``signoff/pending``.
   * - F7
     - The mismatch note costed 6 % as five times the devices, but the kit
       draws length and width errors per instance whatever the size.
     - serious
     - ``tau_mismatch`` is out of reach within the energy and range rows with
       three recorded attempts, and locked so.
     - ``tau_mc`` and ``tau_pair_*`` still run and printed: 10.5 % at three
       sigma, worst pair 13.96 %. The split
       (``make mismatch-split``, ``runs/line_trade.txt``): threshold and
       mobility terms alone give a worst pair of 11.28 %, length and width
       terms alone 11.62 % with 62 % of the neighbouring variance (design
       note 6.2).
   * - F8
     - This table carried stale figures (11.9 % where the run gave 10.5 %).
     - minor
     - Every figure from the last run, naming it.
     - This document, from ``.ci/run`` on a clean clone of commit 91a4570.
   * - F9
     - The window rows sat at codes 0, 16 and 31, but the corners run at
       codes 4 to 7 and 21 to 25 after trim.
     - minor
     - The trim testbench prints the window spread and the neighbouring
       overlap at the picked code. Chains trimmed with the corners' own codes
       were tried three times and not kept (design note 3.20).
     - Row ``window_spread_trimmed`` (6 %). 2.1 to 4.7 % at typical and the
       fast corners, met; 16.4 % at slow_cold code 7 and 18.3 % at slow_hot
       code 4, where neighbouring gates overlap by 50 ps, missed after three
       chain trims with the corners' own codes (design note 3.20).
   * - F10
     - At ff, 1.08 V, 85 C the trim gave 7.518 GHz; at ss, 1.32 V, -20 C
       the model's fit stopped.
     - serious
     - Conducting branches fitted on the window run (note 9.5).
     - Rows at three crossings: 6.966 to 7.054 GHz, met.
   * - F11
     - The datasheet gave the settling of one step, code 16 to 24, for every
       change of code.
     - minor
     - The sentence names that step and says larger steps take longer.
     - ``dac_step`` at slow_cold: 0.764 us, met.

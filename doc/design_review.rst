======================================
Korlith design review findings
======================================

1 Scope
=======

The architecture of the macro was read against the specification by
reviewers who had no part in it. Each finding below was shown with a concrete
failing case, and the architecture was changed before design started. No
limit of the specification was eased. Two findings (P1, P2) came from short
runs of plain inverter chains on the kit before the review.

2 Findings
==========

The table lists each finding, its severity, the fix in the design and the
testbench that covers it, with the result so far. Results name the run; all
are schematic simulations at the typical corner unless stated.

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 27 32

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test and result so far
   * - P1
     - Two inverters in series per delay cell cannot go below about 85 ps at
       ss and 1.08 V, even unloaded, against tau = 68 ps.
     - serious
     - One inverting pseudo-differential stage per tau.
     - ``tau_line`` at code 0: 40 to 42 ps at typical. The line sweep
       (``tables/tau_vw_slow_*.csv``) gives 61.6 ps at slow_cold and 62.6 ps
       at slow_hot at the lowest ``vw``, so slow_hot misses 62 ps by 0.6 ps.
       ``tau_line`` is not yet run at the slow corners.
   * - P2
     - A 67 ps pulse fed through fan-out-of-three inverters vanishes after
       two stages at the slow corners.
     - serious
     - Only edges are buffered. Pulses are formed by the series switch pairs
       in the bridge (R3).
     - ``branch`` at typical only so far. The whole circuit gives six lobes
       at all five corners (``pulse``).
   * - R1
     - An NMOS switch loads rising nodes only, so tau alternates from cell to
       cell and the end-to-end mismatch reaches 30 to 118 %.
     - serious
     - NMOS-switched cap_cmim at ``vw`` on the rail that idles low,
       PMOS-switched cap_cmim at ``vwp`` on the rail that idles high, ``vwp``
       from a mirror tree on the same string. Rails swap between cells, so
       every cell makes the same transition on the forward wave.
     - ``tau_line`` at typical: tau1 to tau6 within 2 ps of each other at
       codes 0, 16 and 31, rail skew 1.8, 1.0 and 5.1 ps, rise minus fall
       1.8, 0.8 and 5.3 ps. Code 31 misses the 3 ps skew budget.
   * - R2
     - Edges taken from one rail accumulate mismatch along the line
       (3 sigma of 16 % at slow).
     - serious
     - Cross-coupled keepers lock the two rails. Each edge is the crossing of
       the rails.
     - Row ``tau_mismatch`` (``tau_mc``, 30 fixed-seed samples): 3 sigma of
       20.3 % against 6 %. Open, see design note 6.1.
   * - R3
     - A NOR combiner cannot form the pulse within tau at the slow corners and
       gives the ground switch 0.15 V of overdrive.
     - serious
     - Per branch a series switch pair on each side of the load, the first
       turned on by E(n-1), the second turned off by E(n). The short stage is
       two parallel NMOS per output at EB0 and E6.
     - ``branch`` at typical: one 1.0 V lobe of 0.41 V, window 75 ps. Row
       ``vpp_differential``: 0.37 to 0.75 Vpp over the corners, missed.
   * - R4
     - With vdd_drv and the rails up and vdd at 0, undriven edges turn every
       branch on and the rails draw about 88 mA. Rails above vdd_drv forward
       bias the PMOS wells.
     - serious
     - Supply order stated in the datasheet. ``en`` low holds the line in
       reset without a latch.
     - ``powerup`` at typical with ``trig`` high: the permitted order leaves
       0.26 mV at the antenna and at most 0.5 mA on any supply. With the
       rails up and vdd off, 2.7 mA flows from one rail into another and both
       outputs sit at 0.78 V, so the stated order is needed.
   * - R5
     - ``trig`` high for 300 ps ends the window early and gives 4 or 5 lobes;
       a 300 ps low time shorts lobe 1.
     - serious
     - ``trigger_input`` is a one-shot. ``trig`` rising starts the line, E6
       ends it, ``trig`` is ignored until the line is idle.
     - ``trigger`` at typical: six lobes for 300 ps high and for 300 ps low,
       at codes 16 and 31 (``runs/review_trigger_typical.txt``). Not yet run
       at the slow corners.
   * - R6
     - Bisection keeps a neighbouring code instead of the nearer one. The step
       is uneven over corners. Errors return code 0 or 31 silently.
     - serious
     - Keep the nearer of the two codes around the target. Raise on a target
       out of range, a table that is not monotonic and a NaN or truncated
       capture.
     - ``tests/test_trim.py`` and ``tests/test_spectrum.py`` pass. ``trim``
       prints a local step of 1.3 to 2.9 % over the corners.
   * - R7
     - ``vw`` is driven from about 100 kohm and settles in about 0.7 us, so a
       search on a real part reads stale codes.
     - serious
     - Settling time stated (2 us). The trim procedure waits after each
       write.
     - ``dac_step`` (code 16 to 24, DAC with an estimated load of the line's
       switch gates, no triggers yet): 0.60 us at typical with the retuned
       taps, and 0.90 us at the slow corners with the first, even taps. ``tests/test_trim.py`` checks the wait after each write.
   * - R8
     - A load node that idles high keeps charging through the subthreshold
       switch, so the first pulse after a long idle has tau about 80 ps.
     - serious
     - The loads of R1 rest with both plates at a full rail.
     - ``tau_line`` at typical: tau within 0.39 % over 2.5 ns, 100 ns and
       10 us of idle.
   * - R9
     - The decoupling first planned does not fit the core, leaks 10 to 12 uA
       at fast_hot and rings into the next pulse.
     - serious
     - 15 % rail droop with about 6 pF and damping per rail, supplies damped
       by rppd, thick-oxide MOS with cap_cmim above, 400 kohm DAC string.
     - Row ``idle_current``: 14.6 uA at fast_hot, met. ``energy``: 34.5 pJ,
       5 mV of ``vdd_drv`` ringing at the next trigger, but 26 % droop on the
       0.22 V rails at reset against 15 %.
   * - R10
     - vdd_drv droop stretches the later windows by 2.9 %, which a table of
       the line alone does not see.
     - serious
     - The width of every window is measured at the bridge with the drivers,
       gate load and real supply network, per code.
     - ``trim`` measures the windows at the driver outputs (65.5 to 73.8 ps
       across one pulse at typical). Row ``model_agreement`` once the model
       exists.
   * - R11
     - The short stage loads the end edges unlike the inner ones, giving about
       15 ps of skew at slow.
     - minor
     - Every edge driver sees one start, one stop and one short-stage gate,
       with idle branches and idle short stages as dummies.
     - ``pulse`` prints the worst skew between E and EB at the drivers:
       5.7 ps at typical, 9.2 ps at slow_cold.
   * - R12
     - 32 codes at 20 s each make the trim testbench 13 minutes per corner.
     - minor
     - One transient with ``vw`` stepped between triggers at 12 codes, plus
       a DC table of the DAC.
     - Trim testbench with 12 window codes. CI wall time in
       ``runs/ci_wall_time.txt``.

3 Open items
============

The corners and the mismatch run are not closed yet. R2, R3 and R9 miss
their budgets in the first cut, as do the slow-corner end of P1 and the
code-31 skew of R1. The results of the review testbenches at the typical
corner are kept in ``runs/``.

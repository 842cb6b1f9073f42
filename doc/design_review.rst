======================================
Korlith design review findings
======================================

1 Scope
=======

The plan of the macro was read against the specification by reviewers who had
no part in it. Each finding below was shown with a concrete failing case and
the plan was changed before design started. No limit of the specification was
eased. Two findings (P1, P2) came from short runs of plain inverter chains on
the kit before the review.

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
     - ``tau_line`` at code 0 on the slow corners, tau at most 62 ps. Not yet
       run at the slow corners; see Section 3.
   * - P2
     - A 67 ps pulse fed through fan-out-of-three inverters vanishes after
       two stages at the slow corners.
     - serious
     - Only edges are buffered. Pulses are formed by the series switch pairs
       in the bridge (R3).
     - ``branch`` at the slow corners. Run at typical only so far.
   * - R1
     - An NMOS switch loads rising nodes only, so tau alternates from cell to
       cell and the end-to-end mismatch reaches 30 to 118 %.
     - serious
     - NMOS-switched cap_cmim at ``vw`` on the rail that idles low,
       PMOS-switched cap_cmim at ``vwp`` on the rail that idles high, ``vwp``
       from a mirror tree on the same string. Rails swap between cells, so
       every cell makes the same transition on the forward wave.
     - ``tau_line`` prints tau1 to tau6, rail skew and rise minus fall at
       codes 0, 16 and 31. Row ``tau_mismatch``.
   * - R2
     - Edges taken from one rail accumulate mismatch along the line
       (3 sigma of 16 % at slow).
     - serious
     - Cross-coupled keepers lock the two rails. Each edge is the crossing of
       the rails.
     - Row ``tau_mismatch`` with 30 fixed-seed samples (``tau_mc``).
   * - R3
     - A NOR combiner cannot form the pulse within tau at the slow corners and
       gives the ground switch 0.15 V of overdrive.
     - serious
     - Per branch a series switch pair on each side of the load, the first
       turned on by E(n-1), the second turned off by E(n). The short stage is
       two parallel NMOS per output at EB0 and E6.
     - ``branch`` (window at the load against tau, Vpp). Row
       ``vpp_differential``.
   * - R4
     - With vdd_drv and the rails up and vdd at 0, undriven edges turn every
       branch on and the rails draw about 88 mA. Rails above vdd_drv forward
       bias the PMOS wells.
     - serious
     - Supply order stated in the datasheet. ``en`` low holds the line in
       reset without a latch.
     - ``powerup``: permitted order and vdd left off, with ``trig`` high.
   * - R5
     - ``trig`` high for 300 ps ends the window early and gives 4 or 5 lobes;
       a 300 ps low time shorts lobe 1.
     - serious
     - ``trigger_input`` is a one-shot. ``trig`` rising starts the line, E6
       ends it, ``trig`` is ignored until the line is idle.
     - ``trigger``: 300 ps high and 300 ps low at codes 16 and 31.
   * - R6
     - Bisection keeps a neighbouring code instead of the nearer one. The step
       is uneven over corners. Errors return code 0 or 31 silently.
     - serious
     - Keep the nearer of the two codes around the target. Raise on a target
       out of range, a table that is not monotonic and a NaN or truncated
       capture.
     - ``tests/test_trim.py`` and ``tests/test_spectrum.py``. ``trim`` prints
       ``step_pct``.
   * - R7
     - ``vw`` is driven from about 100 kohm and settles in about 0.7 us, so a
       search on a real part reads stale codes.
     - serious
     - Settling time stated (2 us). The trim procedure waits after each
       write.
     - ``dac_step`` (code 16 to 24) and ``tests/test_trim.py``
       (``test_part_is_trimmed_with_settling``).
   * - R8
     - A load node that idles high keeps charging through the subthreshold
       switch, so the first pulse after a long idle has tau about 80 ps.
     - serious
     - The loads of R1 rest with both plates at a full rail.
     - ``tau_line`` at idle times of 2.5 ns, 100 ns and 10 us.
   * - R9
     - The decoupling first planned does not fit the core, leaks 10 to 12 uA
       at fast_hot and rings into the next pulse.
     - serious
     - 15 % rail droop with about 6 pF and damping per rail, supplies damped
       by rppd, thick-oxide MOS with cap_cmim above, 400 kohm DAC string.
     - Row ``idle_current``, rail droop and ripple printed by ``energy``.
   * - R10
     - vdd_drv droop stretches the later windows by 2.9 %, which a table of
       the line alone does not see.
     - serious
     - The width of every window is measured at the bridge with the drivers,
       gate load and real supply network, per code.
     - ``trim`` measures the windows at the driver outputs. Row
       ``model_agreement`` once the model exists.
   * - R11
     - The short stage loads the end edges unlike the inner ones, giving about
       15 ps of skew at slow.
     - minor
     - Every edge driver sees one start, one stop and one short-stage gate,
       with idle branches and idle short stages as dummies.
     - ``pulse`` prints the worst skew between E and EB at the drivers.
   * - R12
     - 32 codes at 20 s each make the trim testbench 13 minutes per corner.
     - minor
     - One transient with ``vw`` stepped between triggers at 16 codes, plus a
       DC table of the DAC.
     - CI wall time recorded in ``runs/``.

3 Open items
============

The corners and the mismatch run are not closed yet. The results of every
testbench at the typical corner are kept in ``runs/``.

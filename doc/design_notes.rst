==========================
Korlith design notes
==========================

Each entry is a design failure that was met, with its cause and the fix that
was made. All runs are schematic simulations.

1 Delay line
============

1.1 First delay cell too slow and too weakly loaded
---------------------------------------------------

A cell of 2/3 um inverters, 1/1.5 um keepers and 24 fF loads behind 1 um
switches gave tau of 72 ps at slow_hot with the switches off, against 62 ps,
and only 41 ps at fast_cold with ``vw`` at vdd, against 76 ps. The load was
isolated by the switch resistance and too small against the node. The main
stage was raised to 3 um NMOS, the loads to about 150 fF behind 5 um (NMOS)
and 10 um (PMOS) switches. Slow_hot now gives 62.5 ps at the lowest ``vw``
and fast_cold 72 ps at ``vw`` = vdd (``tables/tau_vw_*.csv``).

1.2 Rail skew at full load
--------------------------

With a PMOS main device 1.5 times the NMOS and equal loads, the rising rail
lagged the falling rail by 14.7 ps at ``vw`` = 1.2 V, because the PMOS drives
the heavier effective load worse than the NMOS. The keepers did not lock it
(stronger keepers made it worse). The PMOS main device was raised to 5.5 um,
the PMOS switch to twice the NMOS switch, and the NMOS-side load trimmed to
135 fF. The skew is now at most 2.3 ps at typical over the whole ``vw``
range.

1.3 Operating point of a bistable line
--------------------------------------

The keepers make every cell bistable, so a transient that starts from an
operating point with ``rst`` low stopped with "timestep too small". Every
testbench of the line starts with ``rst`` asserted, as the trigger input
holds it while ``en`` is low.

1.4 Last cell slower than the others
------------------------------------

E6 also drives the ``done`` input of the trigger input, so balun 6 was about
4 ps slower than the others and tau6 came out longest. Every other balun
output now carries the same kit gate (``circuits/korlith.sp``).

2 Trim DAC
==========

2.1 Tree too slow near mid-supply
---------------------------------

At slow_cold both devices of a transmission gate are weak around 0.55 V. With
4 um gates a step from code 31 to 11 took 1.53 us to settle. The gates are now
6 um, and the same step takes 0.86 us.

2.2 Uneven taps collided
------------------------

An uneven tap spacing put a ``vw`` tap and a ``vwp`` tap almost on top of each
other and gave negative segment lengths. ``korlith/dac_taps.py`` now pushes
such a pair one minimum segment apart and reports how far each tap moved.

2.3 Switch gate kick on vw
--------------------------

With 3 pF of decoupling, the charge of the line's 5 um and 10 um switch gates
moves ``vw`` and ``vwp`` by 11 to 19 mV during a pulse, about 6 mV of it by
the time cell 6 fires. Half-size dummy switches on the opposite rail would
cancel most of it. This is open.

3 Output stage
==============

3.1 Order of the rail-side switches
-----------------------------------

With the start switch next to the rail, the node between the two
transmission gates idled at 0 V and had to be charged inside the window, so a
single 1.0 V lobe reached 0.36 V instead of 0.51 V. The stop switch now sits
on the rail side, so that node idles at the rail.

3.2 Edges slower than a window in the whole circuit
---------------------------------------------------

In the first whole-circuit run at code 16, the driver edges at the bridge
took 63 to 81 ps from 10 to 90 %, longer than a window, and EB fell about
19 ps before E rose. ``vdd_drv`` drooped by 7 % through the 6.9 ohm damping
of the decoupling. No switch was ever fully on, both outputs rose together
to about 0.4 V, and the antenna saw 0.38 Vpp with 9 lobes. This is being
reworked.

3.3 Supply decoupling resistance
--------------------------------

The thick-oxide MOS model carries a fixed gate resistance of 35 ohm on each
instance, whatever its finger count, so one large device gave 10.8 ohm in
series instead of 6.9. The gate is split into 16 instances.

4 Trigger input
===============

4.1 Keepers on the ina and inb pair
-----------------------------------

Stronger keepers on the output pair raised the skew between ``ina`` and
``inb`` from 5.9 to 8.7 ps, because they added a rise and fall mismatch of
their own. The PMOS to NMOS ratio was evened out and the first stage on the
``Q_N`` side weakened, which gives 0.1 ps.

5 Testbenches
=============

5.1 Lost vectors and stray figures
----------------------------------

``linearize`` opens a new plot holding only the linearized vector, so
measures placed after it found nothing. The antenna capture is now the last
step of the control section. ``meas`` lines print values in seconds, which
signoff reads as figures. Figures that matter are echoed with their unit.

5.2 Maximum time step
---------------------

``tran 1p`` also sets a 1 ps maximum step, which made the trigger testbench
take 6 minutes. Testbenches give the maximum step explicitly, 2 ps where a
waveform is captured for its spectrum and more elsewhere.

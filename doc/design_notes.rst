==========================
Korlith design notes
==========================

Each entry is a design failure that was met, with its cause and the fix that
was made. Runs are schematic simulations unless the extracted delay line is
named, and every whole-circuit testbench has simulated the extracted line
since it was drawn.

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

1.5 Rail skew alternating from cell to cell
-------------------------------------------

A skew left by one cell comes back with the opposite sign in the next,
because the rails swap. With keepers of about a tenth of the main stage the
reworked cell left 20 ps of alternating skew at the heaviest load. Keepers of
a quarter of the main stage damp it by about 0.6 per cell. The rail skew
still swung with ``vw`` until the PMOS switch was made 1.78 times the NMOS
switch and the main PMOS 2.2 times the main NMOS.

1.6 Switch charge kicked vw along the pulse
-------------------------------------------

As the wave passes, the channel charge of each load switch leaves its gate.
It lifted ``vw`` by 15 mV and pulled ``vwp`` down by 21 mV behind the DAC's
3 pF, so every later cell was slower and tau6 came out 5 % above tau1 at
typical code 16. Each cell now carries a long, narrow gate of about the
switch's area on the opposite rail (``xkickn``, ``xkickp``), which takes the
same charge back, and ``vw`` moves 0.3 mV over a pulse. Full-length
cancellers cost 8 % of the shortest tau through their drain capacitance.

1.7 One-rail balun let tau alternate
------------------------------------

A skewed balun, each output pulled from one rail by one strong device, read
only one rail of each cell. At slow_hot code 0 tau alternated between 40 and
67 ps and pair 1-2 carried a systematic -8.8 %. The balun now passes each
output from one rail through a device gated by the other, so it switches
where the rails have crossed by one threshold.

1.8 Unloaded phantom cell
-------------------------

With no balun on the phantom cell, tau6 came out 3.6 ps longer than the rest
at slow_hot code 0. The phantom now carries its own balun, loaded by drawn
inverters of the size that the real next stage presents, and the excess is
2.8 ps.

1.9 Operating point of the mismatch samples
-------------------------------------------

Two of thirty mismatch samples failed their operating point, because the
keepers make each cell bistable. The line testbenches now point the
operating point at the reset state with ``.nodeset``.

1.10 Range lost to the drawn wiring
-----------------------------------

The reworked cell was sized for 2 fF of wiring per rail. The drawn line
carries 31 fF per rail, equal in every cell, and tau at code 0 rose by 17 %
at typical and 21 % at slow_hot (``line`` on the extracted line against the
schematic), so slow_hot gave 67.9 ps at code 0 and the whole circuit's f0 at
code 0 missed 7.3 GHz at both slow corners. The main inverters were widened
to 3.75 um NMOS and 6.8 um PMOS, three of each per side. With the cancellers
of 1.11, slow_hot code 0 on the extracted line fell to 60.6 ps. The faster
stage lowered tau at code 31, so the NMOS switch was widened to 10.5 um and
the PMOS switch to 24 um, and the loads raised to about 830 and 760 fF,
which keeps fast_cold code 31 at 77.5 ps. The line with its baluns takes
11.47 pJ at typical code 16, against 10.77 pJ before. Fourteen attempts are
in ``runs/line_trade.txt``.

1.11 Junction counted twice under the kick cancellers
-----------------------------------------------------

Magic gives a MOS whose source and drain are one net a second copy of that
net's whole diffusion. Each canceller had both terminals on its rail, so each
rail carried 7.4 pm2 and 92 um of junction twice in the extracted netlist,
and slow_hot code 0 came out 8 % slower. The cancellers now have the gate on
the rail and the channel on vw or vwp. They take the same charge as the rail
crosses the switch's gate line, and the double count lands on the 3 pF lines.
A canceller with its far terminal left open, or held by a small tie, made the
whole circuit's operating point fail at slow_cold.

1.12 Load plates floating at code 0
-----------------------------------

With both switches off, each load plate is held only by leakage. At
slow_cold the operating point of ``tau_line`` and ``pulse`` failed at code 0
for several sizings, while the line testbenches, which set their nodes with
``.nodeset``, converged. A ``.nodeset`` on the plates alone was enough. Each
plate now has a small, long rest device to its rail, gated by the opposite
switch line, which is on at the low codes and off at the high ones.

1.13 Rail skew and rise minus fall at the high codes (open)
-----------------------------------------------------------

At slow_cold the rail skew is 8.7 and 17.9 ps at codes 16 and 31 with the
line of 1.10. It is largest in cells 1 and 2, where the skew that the lead
cell passes on from the trigger input is damped only about half per cell
under the heavier loads. Rise minus fall changes sign across the range. The
falling rail is about 6 ps late at code 16, where the PMOS switch dominates,
and the rising rail about 12 ps late at code 31. Code 0 meets both rows, at
1.5 and 2.5 ps.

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

2.4 Taps on the schematic line's tables
---------------------------------------

The taps were placed on tau against ``vw`` tables of the schematic line,
equal in the mean of log tau over the corners, with code 0 at the lowest tap
(0.05 vdd). On the drawn line the trim testbench found a largest step of
6.49 % at fast_cold. Below about 0.33 vdd the switches are off and tau lies
on a floor, so the first codes gave no step, and the fast corners, whose
curves bend first, carried the steps that the mean spread evenly. The tables
are now swept on the extracted line (``make tables``), code 0 sits at the end
of the slow corners' floor (0.330 vdd, where slow_hot has risen 0.6 %), and
each step is sized on the corner whose tau rises most at that code, so every
corner's largest step is 4.27 % in the tables. The trim testbench then gives
3.88 to 4.51 % (worst at fast_hot), and range_code0 is met at every corner but
fast_hot (note 3.18). Three placements are recorded in ``runs/taps.txt``:
the old taps (6.49 % at fast_cold), taps moved by the ratio of the measured
windows to the tables (4.05 % at fast_cold and 4.18 % at fast_hot, with
slow_cold not run) and the merged ones (3.88 to 4.51 %).
The 3.5 % row is out of reach on this line. Code 31 must reach 76.5 ps at
fast_cold, which needs 0.97 vdd, where slow_hot gives 189 ps, and code 0
cannot go below slow_hot's floor of 62 ps. 31 steps must then span a ratio
of 3.04 at slow_hot, at least 3.66 % each with any spacing.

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
to about 0.4 V, and the antenna saw 0.38 Vpp with 9 lobes. The 15 um input of
the driver loaded the 1/1.5 um balun too heavily. The driver input is now
3/5.8 um, the stages step up about three times each, and the output stage is
PMOS-heavy because an E net carries about 0.9 pF of switch gates and an EB
net about 0.4 pF. Edges now take 39 to 59 ps.

3.3 Skew between E and EB
-------------------------

The balun delivers E 13 to 15 ps after EB, and a symmetric driver passed that
on (21 ps at the bridge). The first stage of the driver is skewed (P/N of
1.93) to cancel it. About 5.7 ps remains at typical, because ``vdd_drv``
droops by 65 mV during the pulse and the first stage runs from the balun's
vdd level into ``vdd_drv``.

3.4 Amplitude limited by output capacitance
-------------------------------------------

Ideal switches gave 1.29 Vpp, junction capacitance brought it to 1.06 Vpp and
gate coupling to 0.68 Vpp. Every finished branch stays connected to the
outputs through its start switches and loads every later lobe, so switch
width changed the amplitude by less than 5 % between 0.6 and 1.5 times. The
output-side devices were made small (start PMOS 80 um, start NMOS 150 um) and
the rail-side stop PMOS large (340 um, well tied to the rail). The pulse
reaches 0.65 Vpp at typical and 0.52 Vpp at slow_cold, against 0.8 Vpp.

3.5 Charge dip before the first lobe
------------------------------------

The gate charge of the 400 um start PMOS, with the E and EB skew, pushed the
outputs negative before lobe 1 and counted as a seventh lobe. The smaller
start PMOS and the skew correction removed it.

3.6 Reset kicks in the capture
------------------------------

At slow_cold the ripple of the return edges fell into the last 5 % of a 5 ns
capture, which the spectrum code refuses as truncated. The short stage went
to 15 um, and the captures are 7 ns long.

3.7 Supply decoupling resistance
--------------------------------

The thick-oxide MOS model carries a fixed gate resistance of 35 ohm on each
instance, whatever its finger count, so one large device gave 10.8 ohm in
series instead of 6.9. The gate is split into 16 instances. The 6.9 ohm of
damping also let ``vdd_drv`` droop by 7 % under the drivers, so two of the
four MIM plates now sit on the supply without the resistor, at a Q of about
2 and 5 mV of ringing left at the next trigger.

3.8 Pulse-gate bridge: chains sized by formula
----------------------------------------------

The first pulse-gate bridge sized every edge-driver chain from its load by a
fan-out rule. In ``bridge`` (edges exactly 68 ps apart) the window spacings
at the switch gates ran from 35 to 104 ps and f0 fell to 2.4 GHz, because the
chains into the 0.69 V gates were about 30 ps slower than the rest. Each
chain's delay is now trimmed, with stage 3 sized for its load and an idle
stage-2 device setting the delay. Trimming by starving stage 3 instead gave
the NOR slow input edges and EP ramps of about 70 ps.

3.9 Stop lag trimmed at one corner
----------------------------------

Chains trimmed at typical alone gave 0.93 Vpp at typical but 0.41 to 0.61 V
at slow_cold, because the stop lag did not grow with the gate ramp and EP
peaked at 71 to 93 % of the rail. The chains are now trimmed at slow_cold,
typical and fast_cold together.

3.10 Crowbar current through narrow stop devices
------------------------------------------------

With narrow stop devices in the pulse gates, the slow EP fall and EPN rise
turned the make-before-break overlap into current between neighbouring
branches, and ``bridge`` gave 0.59 to 0.66 Vpp at slow_cold. Doubling the stop
devices, and then widening them 1.4 times more, gained more than any switch
size did. The trade curve of switch size against drive energy is in
``runs/branch_trade.txt``. The chosen point gives 0.941 Vpp at slow_cold for
24.66 pJ of drive at typical.

3.11 Equal chains with trimmed gates
------------------------------------

Equal chain delays, with the NOR and NAND widths trimmed to equalise the gate
delays, raised the drive energy to 30.3 pJ and the window spread to 14 to
26 %, so the chains stay unequal and are trimmed one by one. A weaker active
stage 2 in place of the idle trim load did not settle in eleven runs and was
dropped.

3.12 Windows stretched by vdd_drv droop
---------------------------------------

With edges exactly 68 ps apart, ``bridge`` gave a window spread of 10 to
11 % at slow_cold, slow_hot and fast_hot. A diagnostic run on a copy with an
ideal vdd_drv (never in a committed testbench) showed that droop added
25.7 ps to the NOR delay by the end of the pulse at slow_cold but only 7.0 ps
at fast_hot, a ratio of 3.7 against 2.1 for the path delay itself, so chains
trimmed at two corners drifted at the others. The 0.69 V chains also tracked
the corners unlike the rest, because their first stage carries the largest
load. More decoupling alone did not help (eight units gave 3.3 % droop and
still 8 % spread). Five decoupling units on vdd_drv, a weak active stage 2 in
every chain other than the 0.69 V ones, the short stage's gate taken from the
E6 chain through a seventh NOR, and every chain trimmed over all five corners
brought the spread to 3.9 to 5.1 %. Trimming both stage-2 widths together
diverged, because the two widths move the delay alike at every corner.

3.13 The 0.69 V gate at slow_cold (open)
----------------------------------------

At slow_cold both devices of the 0.69 V gate have less than 0.4 V of
overdrive, and the branch measures 50 ohm against 45. Widening it by a fifth
gained 4 ohm and pushed the rail energy past its 3 pJ budget, so the lobe per
rail volt spreads by 15 % at slow_cold against 10 % (``branch``). The stop
edge of EP and EPN swings by about 16 ps between slow_cold and fast_hot in
every branch alike, so no shift of the stop chains holds it within 5 ps at
both. The trades are in ``runs/branch_trade.txt``.

Per um of gate at slow_cold the NMOS carries about 3.3 times the conductance
of the PMOS, so width was moved from the PMOS into the NMOS and the ground
switch (second attempt). With the drive unchanged this costs no energy and
gives 44.4 ohm, but EP then carries 70 % more gate and rises in 68 ps instead
of 52, so the lobe falls from 47.3 to 43.2 % of the rail. With the drive
scaled to the new loads (third attempt) the lobe rises to 49.7 % at
47.8 ohm, for 0.38 pJ more per branch, and the chains would need retrimming.
Over 125 sizings the gate's resistance at slow_cold stays 2.17 to 2.43 times
its typical value, while a 0.69 V lobe within 10 % of the others at both
corners needs at most 2.04. The 0.22 V lobe alone lies 14.2 % under the
1.0 V lobe at slow_cold, so the lobe row needs the 0.22 V branch changed as
well. Both rows stay pending with the merged sizes.

3.14 Rail droop at fast_hot
---------------------------

With the stronger 0.69 V branches the 0.69 V rails drooped 17.6 % at
fast_hot behind 10.1 pF, against 15 %. A fifth 41 um plate per rail filter
(12.6 pF) brings the worst droop to 14.7 %, with the damping Q at 0.45.

3.15 Chains trimmed against fast kit edges
------------------------------------------

In the whole circuit the windows at the switch gates spread by 21 to 23 % at
code 16, against 3.8 to 5 % in ``bridge``. The balun outputs take 94 to
106 ps from 20 to 80 % at typical (71 to 154 ps over the corners), where the
buf_4 cells of ``bridge`` took a few ps. A slow input edge lengthens each
chain by an amount set by the load of its first stage and by its own net's
edge, so the delays from E(n-1) to EP(n) ran from 219 to 237 ps. The idle
stage-2 widths are now trimmed in the whole circuit at code 16 over all five
corners (``make chain-trim``). One um of idle gate moves a chain by 2.7 ps at
fast_cold to 5.8 ps at slow_hot, three times a first guess, which overshot.
The E6 chain's active device went from 2 to 2.4 um so that the last window
tracks the corners. On the line of 1.10 the spread at code 16 came to 0.6 to
2.9 % and at code 31 to 3.3 to 5.8 %, with EP against EPN within 1.4 to
3.7 ps and each stop one EP ramp after the next start (``runs/chain_trim.txt``,
run F).

3.16 Windows at code 0 (open)
-----------------------------

The same widths give 21 to 24 % at code 0. The chain delays vary along the
pulse with vdd_drv droop behind the bond wire, which the slow balun edges
turn into delay at the first stage, and the profile depends on the edge
spacing. The delays fall steadily along the pulse at code 16 and form a bowl
at code 0. With an ideal external vdd_drv the per-chain difference between
the two codes shrinks from about 7 to 3.5 ps. Weighting both codes alike
left 6.6 % and 11.6 % at typical.

3.17 Bridge edges from kit buffers
----------------------------------

``bridge`` now feeds each E and EB through a buf_1 with a capacitor that
gives the balun's edge on that net at typical, 3.15 to 7 fF on E and 10 to
12.5 fF on EB. Each source leads by the delay that its buffer and capacitor
add, so E crosses 0.6 V exactly tau apart and EB crosses with it. Equal
capacitors let E2 to E5 rise in 81 ps and E0, E1 and E6 in 99 ps, because
the stage-1 Miller load differs per net, and the windows then spread by
17 %. With the whole-circuit widths ``bridge`` spreads by 8.7 to 14.2 %,
because the chains now also absorb the longer first line cell and the droop
profile, which exactly spaced edges lack. Weighting both testbenches alike
gave 3.5 to 5.9 % in ``pulse`` and 4.3 to 8.0 % in ``bridge``. At slow_cold
and slow_hot the buf_1 edges are slower than the balun's and E crosses 12 to
19 ps after EB. The overlaps there reach 42 to 51 ps in 68 ps windows, and
Vpp falls to 0.74 to 0.81 V, while the whole circuit gives 1.06 to 1.09 V
at code 16.

3.18 Code 0 at fast_hot
-----------------------

At fast_hot code 0 gives windows of 29 ps at the switch gates, about one EP
ramp. The pad network passes little at the 17 GHz that such a pulse would
have, so the antenna sees a lump of 0.52 Vpp whose -10 dB band runs from 1.9
to 9.2 GHz and is centred at 5.53 GHz, against the row's 7.3 GHz. At
fast_cold the same kind of lump happens to centre at 16.5 GHz. The extracted
tables put the fast corners' floor at 26 to 29 ps and the slow corners' at 61
to 62 ps, and no ``vw`` gives the fast corners 40 ps while slow_hot stays
near its floor. Three tap placements were run (``runs/taps.txt``): code 0 at
0.05 vdd gave 5.85 GHz at fast_hot and 6.20 GHz at fast_cold, a placement
corrected by the measured windows gave 15.62 GHz at fast_cold, and code 0 at
0.330 vdd gives 5.53 GHz at fast_hot and 16.49 GHz at fast_cold. The row
stayed open at fast_hot. Because f0 does not fall with the code at the
fast corners' lowest codes, the trim search reads the model there. With the
rails at the lowest supply (note 3.19) the code-0 lump at fast_hot centres
at 15.06 GHz, and the row is met at every corner (CI run of commit 2384ae2).

3.19 Rails at the lowest supply
-------------------------------

The first rails, 0.22, 0.69 and 1.0 V, left the PMOS-only gates of the top
branches with 0.08 V less overdrive than vdd_drv allows at the slow corners,
and the trimmed pulse there fell to 0.634 V at slow_hot. The rails are now
the weights times the lowest supply, 0.238, 0.745 and 1.08 V, set once in
``benches/rails.sp``, which the decks include and ``korlith/environment.py``
reads for the model and its testbenches. An off gate of a top branch then has
its rail level with vdd_drv at the slow corners and about 65 mV above it
while vdd_drv droops. No off branch conducts (``signoff sim`` of each
testbench at each corner on the rails' commit): ``bridge_after_pulse`` 0.16
to 0.23 %, ``repeat_tail`` at most 0.15 %, ``idle_current`` 14.98 uA at
fast_hot and ``powerup`` at most 1.06 mV and 13.7 uA, all met at every corner
where they are judged. ``bridge`` gives 0.853 V at slow_cold and 0.769 V at
slow_hot against 0.65 and 0.60 V before, and its f0 now lies within 6.53 to
7.22 GHz at every corner (7.05 GHz at typical).

Energy at typical rose from 38.6 to 39.34 pJ, 11.14 pJ from vdd, 24.39 pJ
from vdd_drv and 3.81 pJ from the rails, which leaves 0.66 pJ under the 40 pJ
row. The rails cannot give it back without giving back the amplitude, and the
line is sized for matching. The next picojoule would therefore come from the
edge drivers on vdd_drv, where about 70 % of the energy charges the
pulse-gate inputs through the NOR's series pull-up. The lobe per rail volt at
slow_cold now spreads by 23.9 % (``branch``: the top branch gives 58.2 %
of its rail, the mid and low branches 47.7 and 46.9 %), because the top gate
gains more from the higher rail than the others do.

3.20 Windows at the trimmed codes
---------------------------------

The chains were trimmed at code 16, where the windows spread by 1.3 to
3.1 %, but the slow corners trim to codes 4 to 7, where the same chains
spread them by 18 to 22 % at code 4 (``runs/operating_windows.txt``). The
balun edges were even at code 4 and uneven at the high codes, where the
first cell ran 5.6 % slower than the sixth at typical code 31. vdd dipped by
23 mV at the trigger, behind two decoupling units, and recovered during a
long pulse, so the later cells ran faster, and the chains trimmed at code 16
carried that unevenness to the low codes. Four units on vdd held the dip to
about 15 mV and the edges at code 31 within 1.2 %.

Three trims of the chains followed, each with runs at code 16 and at each
corner's own code (slow_hot 5, slow_cold 8, fast_hot 21, fast_cold 24). With
both weighted alike (chain-trim H in ``runs/chain_trim.txt``) the spread at
the slow corners' own codes stayed at 8.7 and 7.8 % while code 16 held 1.6 to
4.0 %. Weighted three to one for the own codes (chain-trim I) the slow
corners gave 5.6 % at slow_hot code 4 and 5.4 % at slow_cold code 7, but code
16 rose to 6.9 and 6.5 % there. A weight of 1.8 (chain-trim J) left both at
5.7 to 7.3 %. The two codes pull the first and the last windows in opposite
directions at the slow corners, because the chain delays depend on the code
through the balun edges and the vdd_drv droop, so no weight holds both. Ten
units on vdd_drv instead of five, tried first with the code-16 chains, gave
20.4 % at slow_hot code 4 against 18.2 % with five.

None of these was kept. With the chains of chain-trim I and four units on
vdd the whole sign-off (``make test``) moved the model's calibration: the
search picked code 2 at slow_hot, where the transistors give 7.36 GHz and
the model lies 4.2 % under them, so ``f0_trimmed`` and ``model_agreement``
missed again, the windows at the picked codes spread by 8.6 and 8.7 % at the
slow corners, and EP against EPN reached 5.7 ps at typical. The chains of
chain-trim G and two units on vdd are back, and ``window_spread_trimmed``
stays open at the slow corners. Holding the windows at the low codes needs
chains whose delay does not depend on the edge rate and the droop, or a
model that follows the pick when the windows move.

4 Trigger input
===============

4.1 Keepers on the ina and inb pair
-----------------------------------

Stronger keepers on the output pair raised the skew between ``ina`` and
``inb`` from 5.9 to 8.7 ps, because they added a rise and fall mismatch of
their own. The PMOS to NMOS ratio was evened out and the first stage on the
``Q_N`` side weakened, which gives 0.1 ps.

4.2 Reset from en could cut a running pulse
-------------------------------------------

The first cut raised ``rst`` about 2 ns after ``en`` fell, whatever the line
was doing. At slow_hot and code 31 a pulse with its return wave lasts 3.6 ns,
so ``en`` falling just after an accepted trigger reset the cells during the
return wave. ``rst`` is now the NOR of ``en``, a copy of ``en`` delayed by
three kit delay gates, the flop output and E6, so it asserts only while the
line is idle (busy from an accepted ``trig`` until E6 falls).

4.3 Enable released too late after a disable
--------------------------------------------

The first busy-flag version took ``rst`` from the delayed copy of ``en``
alone, so ``rst`` and the flop's clear were released only about 1.5 ns after
``en`` rose. At slow_hot a trigger 1 ns after ``en`` rose was ignored and the
``trigger`` testbench counted no lobes where six were due. The undelayed
``en`` now enters the NOR as well, so ``en`` rising releases ``rst`` within
one gate.

4.4 Output pair too weak for the reworked lead cell
---------------------------------------------------

The trigger input's output pair (2/3.2 um) was sized for a lead-cell input
of about 10 fF. The reworked lead cell presents 28.5 um of gate on each
input, and with the first balun form the resulting input skew showed up as
-8.8 % on pair 1-2. The output pair is now 6/9.6 um with keepers and first
stage scaled to match, and ``trigger_input`` gives 1.4 ps between ``ina`` and
``inb`` at typical with a 40 fF load.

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

5.3 Kit buffer wired backwards
------------------------------

The first line sweeps wired ``sg13g2_buf_4`` as input first, but its ports
are ``X A``, so the sources drove the buffer outputs and the line saw
0.7 V inputs. Every deck now instantiates kit cells output first.

5.4 Trim testbench too long and cut short
-----------------------------------------

With 16 codes at 8 ns and a 20 ps maximum step, ``trim`` took 20 minutes at
one corner. It now uses 12 codes at 5 ns with a 50 ps maximum step and
interpolates log tau in the code. At slow_cold the last trigger of the first
shortened run ended before E6, because the transient stopped half a period
after it. It now stops a whole period after the last trigger.

5.5 Trigger testbench timed out
-------------------------------

Two 18 ns runs of the whole circuit with a 1 ps maximum step passed the
30 minute limit of signoff when the machine was shared. Lobe counting needs
no such resolution, so the maximum step is 5 ps.

5.6 Planted fault not caught
----------------------------

With branch 2 wired to the wrong output, the pulse has a large DC content and
its -10 dB band reaches 0 Hz. The spectrum code raised an error there, so the
faulty run crashed instead of failing its row. A band that reaches DC now has
its lower edge at 0 Hz, and only a band running past the highest computed
frequency is an error (``tests/test_spectrum.py``).

5.7 Lobe windows dropped by the argument parser
-----------------------------------------------

Lobe windows given after ``--whole`` were refused by ``argparse``, which does
not take positional arguments after an option by default, so the first
energy run with lobe windows printed no figure. ``korlith/bench.py`` now
parses intermixed arguments.

5.8 Quiet windows counted noise as lobes
----------------------------------------

Lobes were counted against the peak of their own window, so a window with
no pulse would have counted its ripple as lobes. Every window now counts
against the peak of the whole capture.

5.9 Tail window inside the slowest pulse
----------------------------------------

The first tail window of ``energy`` started 2.0 ns after each trigger. With
the extracted line at slow_hot the last lobe ends 2.1 ns after the trigger,
so the row ``repeat_tail`` read 23 % of the peak from the pulse itself. The
window now starts at 2.4 ns, after the last lobe at every corner and before
the return wave reaches the bridge at slow_hot.

5.10 Trim testbench stopped at an unreachable target
----------------------------------------------------

At slow_cold and slow_hot code 0 no longer reaches 7.0 GHz, and the trim
search raised its out-of-range error as it must, so the testbench printed no
figure and the rows on Vpp and bandwidth could not be judged there. The
search now raises ``OutOfRange``, which names the nearest end code. The
testbench simulates that code and prints ``target_in_range = 0``, and the
production search still raises.

5.11 Main job stopped by a missed row
-------------------------------------

``make pulse`` stopped before its plots, because ``signoff sim`` exits
non-zero while rows of ``pulse`` stand pending. The simulation step may now
fail without stopping make, and the plot step still fails if no capture was
written.

5.12 Band of the drawn line's own row
-------------------------------------

The first row of ``signoff/delay_line.toml`` held tau of cell 3 at code 16
to 55 to 85 ps at every corner. tau at a fixed code moves by a factor of
about 2.25 from fast_cold to slow_hot, so no line could meet that band at all
five corners. The band is now 45 to 125 ps, which the extracted line meets
from 50.1 to 112.7 ps. The row had not landed before it was widened.

5.13 Trim testbench operating point at slow_cold
------------------------------------------------

With the resized line the window run of ``trim`` stopped at its operating
point at slow_cold (gmin and source stepping failed, then "timestep too
small" at ``vdd_bond``), so the rows on Vpp, bandwidth and step had no
figure there. The deck drives ``vw`` from a source instead of the DAC and
gave the bistable line no starting state. Its decks now set the line's reset
state with ``.nodeset``, as ``tau_mc`` does, and the run at slow_cold
completes (``signoff sim ... trim --corner slow_cold``: code 6, 7.00 GHz,
0.73 Vpp, 4.48 GHz bandwidth, before the taps were moved).

5.14 Sign-off over 30 minutes
-----------------------------

``.ci/run`` took 1833 s on a clean clone against its 30 minutes. A run of
``signoff run signoff/korlith.toml`` with its timestamps showed it bound by
processor time, with about 10,500 core-seconds of simulation, and then 225 s
on one core for the planted fault and 199 s for the drawn line's
configuration after it. Four changes cut it without changing a figure
beyond 0.002 ps. ``tau_line`` ran the same whole-circuit transient as
``pulse`` at the same three codes and five corners only to measure the
line, so its measures now run inside ``pulse`` (1296 core-seconds saved).
The idle stretches of ``idle_time`` run at a 1 ns instead of a 200 ps step,
which gave the same figures in 43 % of the time (``runs/idle_step.txt``).
The wiring fault is caught by a row on ``bridge``, about 20 s, instead of the
three codes of ``pulse``. ``trigger`` ran both codes at both of its corners
in one transient of 82 ns, about 800 s, and now runs code 31 at slow_hot and
code 0 at fast_cold, the cases that its rows name, each as a run of its own. The rows of the longest testbenches come first,
because the runs start in the order of the rows, and the two configurations
run side by side.

5.15 Trim search stopped at the fast corners' code 0
----------------------------------------------------

The search measured codes 0 and 31 before it bisected. At fast_hot code 0
gives a degenerate pulse (note 3.18) with f0 below 7.0 GHz, so the search
raised its out-of-range error on a part whose target lies near code 24. It
now bisects first and measures an end code only when the bracket reaches
it, so such a part is trimmed without a capture at code 0. A target beyond
either end still raises, and every measured pair is still checked for order.

6 Matching
==========

6.1 End-to-end mismatch far over budget
---------------------------------------

This entry describes the first cut.

The first mismatch run (``tau_mc``, 30 fixed-seed samples at typical, code
16) gave a sigma of 7.6 % for (tau6 - tau1)/mean tau, against 2 % that the
6 % row allows. The baluns take E from one rail of each cell, so the random
skew between the two rails of a cell enters tau directly, and the keepers are
too weak to hold the rails together under mismatch. This is open. Stronger
locking of the rails, or a balun that takes the crossing of both rails, is
the next step.

6.2 Three matching attempts on the reworked line
-------------------------------------------------

The trade of each attempt is recorded in ``runs/line_trade.txt`` (30
fixed-seed samples of ``tau_mc`` at typical, code 16, schematic). Two main
devices per side with a skewed balun gave 15.4 % on the worst pair for 6.1 pJ
of line energy, three devices per side 21.8 % for 10.3 pJ, and three devices
with the crossing balun 14.9 % (locked figure 12.1 % at three sigma) for
10.2 pJ. A sensitivity run on the first attempt put the largest
contributions in the main NMOS threshold, the balun PMOS length and threshold,
the main PMOS length and the PMOS switch length. Neighbouring pairs sit at
3.5 to 4.6 % sigma against about 1.9 % that 6 % at three sigma allows, so
the variance is about five times too high. The first sensitivity run set
``delvto`` and ``factuo``, which the typical models ignore without a message,
and was repeated with gate offset sources and a 2 nm length change.

The first cost estimate put 6 % at five times the devices and about 50 pJ,
because it assumed that more devices of the same length shrink every term
as area does. The kit draws its length and width errors (2 nm and 4 nm) per
device instance whatever the size, so a larger device leaves them as they
are, and only more separately drawn devices average them. A split of the
variance on the extracted line settles the shares (``runs/line_trade.txt``,
``make mismatch-split``: ``tau_mc`` and two copies over the same 30 seeds at
typical, one with the threshold and mobility terms alone and one with the
length and width terms alone). The results are given in the table below.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - All terms
     - Threshold, mobility
     - Length, width
   * - Worst pair, mean plus 3 sigma
     - 13.96 %
     - 11.28 %
     - 11.62 %
   * - Neighbouring pairs, rms sigma
     - 3.95 %
     - 2.41 %
     - 3.12 %
   * - Share of the neighbouring variance
     - 100 %
     - 37 %
     - 62 %
   * - Locked figure, 3 sigma about the mean
     - 8.88 %
     - 5.45 %
     - 8.58 %

For 6 % at three sigma the neighbouring sigma must fall to about 2.0 %, a
quarter of the present variance, and pair 1-2 carries a systematic +3 % in
every run on top of that. Four times as many separately drawn devices per
timing device, at the same total width, would cut the length and width
share to a quarter. The threshold share would then still have to fall to
about a quarter as well, which needs about 3.7 times the timing devices'
gate area. The line's 11 pJ grows by about the same factor at equal tau,
and longer channels instead move slow_hot code 0 out of range (twice the
length and width moved it from 55 to 125 ps on a schematic copy), so the row stays out of reach within the energy and range rows.
Separately drawn fingers of a timing device are kept wherever the layout
already draws them, because each one averages the length error.

7 Layout
========

7.1 Wiring capacitance of the drawn line
----------------------------------------

The first drawn line (``layout/delay_line.py``) had 18 to 26 fF on each rail
with one column per device and an 11-track channel, against the 2 fF that the
schematic assumed. Stacking each NMOS under its PMOS on shared columns,
moving nets that only one row reaches out of the channel and narrowing the
Metal2 tracks brought it to 12.8 and 11.8 fF, the same in every cell. That
line was still 6 to 15 ps slower than its schematic, and slow_hot missed the
code range at code 0 (71.8 ps). The reworked cell carries loads of about
0.8 pF, so the wiring weighs less there.

7.2 DRC on the first drawn line
-------------------------------

The kit deck refused via pads under the minimum metal area, NWell notches
above the well taps, nBuLay spacing between taps, Metal3 notches between close
pads and dangling rail stubs at the phantom cell. Pads were enlarged, the
NWell extended over the vdd strap, the taps spaced 2 um apart, short risers
drawn at pad width and the phantom's tracks drawn to the same length as every
other cell's. LVS first found neighbouring cells' inputs shorted, because
input tracks were drawn before their stubs.

7.3 Slot as wide as its devices
-------------------------------

The loads sat side by side, so the slot was 48.6 um wide for 36.5 um of
devices, and both rails crossed a 12.6 um gap to the next cell. The loads are
now 17.4 and 18.2 um wide and 32 and 28 um long, overhanging the straps, and
the slot is 39.6 um. This took only about 1 fF off each rail, because most of
the wiring capacitance is in the risers and the coupling inside the cell.

8 Power-up
===========

8.1 Forbidden order first missed
--------------------------------

The first forbidden case of ``powerup`` raised the rails 1.4 us after
``vdd_drv`` and reported the sum of the rail currents, which was 0.2 mA.
Current that leaves one rail and enters another cancels in that sum. A check
with the rails raised together with ``vdd_drv`` and vdd off found 2.7 mA
leaving the 1.0 V rail and 1.95 mA entering the 0.22 V rail, with both
outputs at 0.78 V. This is the failure of review finding R4, at a lower
current than its estimate because the rail filters limit it. The testbench
now raises the rails with ``vdd_drv`` and reports the largest current of a
single rail.

8.2 Power-up run stopped at slow_cold
-------------------------------------

At slow_cold the ``powerup`` testbench stopped with "timestep too small" at
node ``vdd_bond`` during the vdd ramp, at 551 ns with a 10 ns maximum step
and at 735 ns with 2 or 1 ns. The circuit does nothing unusual there. The
vdd current rises smoothly from 57 to 93 uA with no ringing, and both stop
times fall where the trigger input's flip-flop settles into its state as vdd
passes 0.49 and 0.69 V. With ``trig`` held low the ramp ran through, and
neither removing the bond-wire inductor nor more Newton iterations per step
helped. Under the default truncation tolerance the step ran nanoseconds into
that settling and the retries collapsed. The testbench now sets trtol=1,
which gives 2.209 uA and 0.495 mV at slow_cold in about two minutes, the same
figures as a 0.5 ns and a 0.2 ns maximum step.

9 Model and trim
================

9.1 Model f0 at the slow corners
--------------------------------

The first model summed six independent lobes, one lobe table per rail value
from lone branches, and its windows came from a run that biased the line
through 1 kohm from ideal sources. Its f0 lay 4.9 % under the transistors at
slow_hot and 5.1 % over at fast_cold, and its Vpp 73 to 76 % over at the slow
corners (form A in ``runs/model_forms.txt``). The window run now holds ``vw``
and ``vwp`` on the DAC's own 3 pF cap_cmim through 100 ohm, which brings its
mean tau within 1 % of the whole circuit's at the picked code. Each branch
now takes its start from a run of the pair with its predecessor, its end
from the pair with its successor and its amplitude as the mean of the two,
fitted with a small cost on every shift (form D). It meets 3 % at the picked
code at every corner, -1.64 to +2.24 %, and its Vpp lies within 8.2 %. The
trim testbench also scores the model three codes either side, where slow_hot
code 1 gives -3.79 % against 3 %. Four pair forms were scored there
(``runs/model_forms.txt``): every shift free with one amplitude per branch
(form B) gave -6.50 %, each pair fitted on its own (form C) -2.41 % but a
fit that ran to its limit at typical, the same with a cost on every shift
(form D, kept) -3.79 %, and the pairs timed to the whole circuit (form E)
-7.74 %, so ``model_agreement_minus3`` stays open at slow_hot.

The pairs are driven from one kit buffer per edge and overlap by 16 to 41 ps
at slow_hot, where the whole circuit overlaps by 41 to 50 ps. A copy that
timed every pair to the whole circuit's starts and stops within 5 ps (form
E) put the model 5.6 % under the transistors at slow_hot code 4, however the
pairs were combined. While two neighbours of opposite sign conduct, the
antenna follows the conductance-weighted mean of their rails, not the sum of
two lobes, and windows fitted on one neighbour at a time cannot hold a
branch that fights both. The agreement of form D at the slow corners
therefore rests on pair runs that overlap less than the whole circuit.
The pair runs missed the crossings of supply and temperature as well, and
note 9.5 replaced them.

9.2 Model stepping through idle time
------------------------------------

The logic testbench waits 2 us after every write for ``vw`` to settle, and
the model stepped its difference equation every picosecond throughout, so
the bench ran for more than ten minutes. The model now clears its state once
every term has decayed below 1 nV and waits for the next trigger, and the
bench runs in about four seconds with the same captures.

9.3 Output at the slow corners' trimmed codes
---------------------------------------------

With the first rails and model the slow corners trimmed to codes 3 to 6, where
neighbouring windows overlap by 39 to 51 ps at the switch gates and the
branches fight through the bridge, and the whole circuit gave 0.634 V at
slow_hot and 0.659 V at slow_cold. Two changes brought the row in. The rails
moved to the lowest supply (note 3.19), which gives the top gates their full
drive, and the model calibrated with neighbouring pairs picks the code that
gives 7.0 GHz (note 9.1). The trim testbench then gives 0.864 V at slow_hot
code 4 and 0.918 V at slow_cold code 7 (form D in ``runs/model_forms.txt``).

9.4 Pair runs and their fit
---------------------------

Spaced by tau, the short stage of a pair segment ended its second branch
after 16 to 34 ps, because the short stage's chain is faster than a start
chain. The last branch of a segment now stops 100 ps after its start edges.
A fit that moved one shift at a time settled with two windows crossed, so
the end of one branch and the start of the next are searched together,
coarse then fine. Only the sum of those two shifts is fixed by a pair, and
the fit wandered along that valley to its limit until the outer shifts were
held at zero and every shift carried a small cost (2e-4 % of misfit per ps
squared). One amplitude per branch shared by both of its pairs sent the low
rail's gain to 1.4 and 2.6 per rail volt, so each pair is fitted on its own
and the two amplitudes are averaged. With 3 ns segments at a 1 ps step the
pair runs took 6 minutes; 2 ns segments at a 2 ps step take about 110 s, and
the whole-circuit captures were cut from 7 to 5.5 ns, which keeps the trim
testbench at 9.4 to 11.5 minutes per corner against the 12 allowed when it
runs alone. In CI, where every core is busy, it takes 11.3 to 12.5 minutes
(slow_cold the longest, 462 s of it in the window run), and CI as a whole
finishes in about 20 minutes (``runs/ci_wall_time.txt``). The pair runs
were dropped with note 9.5.


9.5 Model at the crossings of supply and temperature
----------------------------------------------------

At ff, 1.08 V, 85 C the model's search picked code 11, where the whole
circuit gave 7.518 GHz with the model 6.83 % under it and its Vpp 38 % low,
and at ff, 1.08 V, -20 C it picked code 14 at 7.293 GHz. At ss, 1.32 V,
-20 C the fit of pair 2-3 ran to its limit and the trim testbench stopped.
The pairs, driven from kit buffers, gave end shifts of -20 to -34 ps at
ff, 1.08 V, 85 C, where every switch gate of the whole circuit stays above
half swing beside each neighbour for 35 to 37 ps. Added to the whole
circuit's windows these shifts cut every window short, and the model's f0
at code 0 came out at 5.32 GHz.

Three forms were tried (``runs/model_forms.txt``, forms F to H). Each
branch as its DC conductance against the gate voltage, driven by the whole
circuit's own EP waveforms and calibrated on the pairs, still put f0 5 to
8 % low, because the pairs' EP and EPN do not follow the whole circuit's.
The window run already fires the core at twelve codes with the line, the
drivers and the bridge as in the whole circuit, so it now also measures
where each EP falls and writes the antenna, and the model is fitted there.
A linear sum of thresholded EP trapezoids met f0 within 2 % but left Vpp 8
to 16 % low over much of the code range at fast_hot and slow_cold. The kept
form treats each branch as a conductance against the load, so that two
branches conducting together give the weighted mean of their rails. Its
share of the EP swing, one conductance per rail kind and h_out are fitted
on all twelve triggers. At tt, 1.08 V, -20 C that fit fixes the share only
loosely and ran to its limit, so the share carries a small cost away from
half swing.

At the eight crossings of supply and temperature the trim now gives 6.839 to
7.054 GHz with the model within 1.2 % of the transistors at the picked code
and three codes either side (``runs/crossings_trim.txt``). The model's Vpp
misses by 10.6 % at tt, 1.08 V, -20 C, and the windows spread by 6.4 to
7.5 % at the four crossings on the lowest supply with tt or ff; both are
listed in ``signoff/pending``. Scored offline against the window run's
pulses, the model's Vpp runs 14 to 16 % low at slow_cold codes 10 to 16,
where a fixed h_out cannot follow lobes that grow with the window; at the
picked codes of the sign-off corners it stays within 10 % (Section 5 of the
datasheet). The pair runs are gone, and the
fit takes about 15 s.

The three crossing rows added three trim runs to CI. Started last, in the
order of their rows, they ran alone for the last eight minutes and CI took
2198 s. Their rows now stand first among the project's own, they fire the
whole circuit at the picked code alone, and the whole circuit is triggered
after 1 ns instead of 2 ns, which left its figures unchanged to five digits.
In CI the trim testbench then takes 675 to 770 s, each crossing run 473 to
488 s, and CI 1647 s (``runs/ci_wall_time.txt``).

10 Crossings
============

10.1 Supplies apart (open)
--------------------------

The first stage of every edge driver runs on vdd_drv while its input edges,
71 to 154 ps long, come from the baluns on vdd, so a split of the two
supplies moves the level at which each edge is read. EP against EPN moves by
about 0.3 ps per mV at typical and 0.5 ps per mV at slow_cold, and the
trimmed pulse at the slow corners loses 14 to 18 mV per mV of split. At
60 mV EPN of branches 2 and 3 never fell at slow_cold code 0, and at 20 mV
the trim at slow_cold gave 0.720 Vpp (``runs/crossings_supply.txt``). The
datasheet therefore asks for both supplies joined on the board within 4 mV,
where the specification's rows hold but EP against EPN reaches 5.83 ps at
slow_cold (``runs/crossings_split_4mv.txt``). Moving the first stage onto
the baluns' supply would remove the dependence.

10.2 Trim testbench void at the split corners
---------------------------------------------

With the first model the conduction shift of the 0.238 V branch ran past the
fit's 25 ps limit at the slow corners with a 20 mV split (29.0 and 27.5 ps
against 22 and 20 ps with equal supplies), so the testbench stopped. The
model fitted on neighbouring pairs ran there. The model of note 9.5 was run
at the 4 mV split only (``runs/crossings_split_4mv.txt``).

10.3 Skewed process corners (open)
----------------------------------

The chains are trimmed at the balanced corners, and at the kit's mos_sf and
mos_fs EP against EPN reaches 14.3 and 21.6 ps and the windows spread by 13.8
and 15.4 % at code 16. The model fitted on pairs misplaced the picked code
by one to two codes there, and f0 after trim came out at 7.374 and
6.668 GHz. With the model of note 9.5 the trim gives 7.098 and 6.934 GHz,
the model within 1 % of the transistors, and the windows spread by 14.7 and
17.7 % at the picked codes (``runs/crossings_skewed.txt``). The cases are
listed in ``signoff/pending``.
A chain trim that includes the skewed corners, or chains whose NOR and NAND
paths are matched device for device, would be the next attempt.

10.4 Drift after trim
---------------------

``vw`` is a fraction of vdd and the line runs on vdd, so a part trimmed at
1.2 V and 27 C drifts by 1.2 to 1.4 % of f0 per 1 % of supply and by -5.4 %
from 27 to 85 C (``make drift``). The datasheet states the supply and
temperature bands that hold 4 %. A line whose tau does not follow the supply
is later work.

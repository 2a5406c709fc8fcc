=============================
Boost biquad: design notes
=============================

Each failure met while the design was built is kept here with its cause and
its fix. Figures are from schematic simulations at the named corner.

1. Operating point
==================

1.1 No operating point without hints
------------------------------------
The first whole-core run found no operating point. Every signal node is a
high-impedance node held only by its common-mode loop, so Newton iteration
from zero lands on both loops saturated. The fixture now gives nodesets for
V1, V2, VO and the three control nodes near their working levels.

1.2 VO common mode at 1.70 V
----------------------------
The VO loads were first sized for 19 Iu, counting the signal and the null pair
of each boost segment. A segment has one tail for both, so the DAC adds 3.5 Iu
and VO carries 15.5 Iu per side. The fixed loads overran the node and its
common-mode loop ran out of range. The VO loads were resized to 62 fixed and
16 controlled load units.

1.3 Tails 2 to 5 % above twice itune
------------------------------------
The bias cell holds its tail reference at 0.355 V of drain voltage, while the
tails of the core sit at 0.57 V at typical and 0.39 V at slow_hot. Their
output conductance makes them carry 2 to 5 % more than twice itune (block
check of the bias cell). The common-mode loops absorb it and V1, V2 and VO sit
within 20 mV of 1.45 V at typical. The reference's drain level is set by the
ratio of its divider and can be moved towards 0.55 V.

2. Transfer function
====================

2.1 Peaking of 3 dB at code 0
-----------------------------
With the damping group of OTA22 at gm/2 the code-0 response peaked by 3.0 dB
(Q near 1.41, typical corner). The VO node carries the loads, collectors and
bases of 15.5 units and its pole lies near 1.75 GHz, 13 degrees of lag at f0,
which the loop turns into Q enhancement. The damping group was raised to
1.25 gm/2 with a half-current unit (``unit_half``), whose gm is exactly half a
unit at every corner, which left 0.57 dB. The buffer and clamp then added
about 30 fF to each VO side and the peaking rose to 0.86 dB, so a quarter unit
(``unit_quarter``) took the damping to 1.375 gm/2. Code 0 now sits at
-0.11 dB (``ac``, tt, schematic).

2.2 Boost steps too small, then too large
-----------------------------------------
With the LSB at 4.3 R and half current the code-7 boost over code 0 was
12.1 dB, against 12.67 dB of the transfer function, because the VO pole and
the pair phase also act on the injected current. The LSB degeneration went to
3.7 R (13.0 dB) and then to 3.8 R. After the damping change of 2.1 the
increments fell to 12.0 dB, and the LSB went to 3.2 R. The largest boost
error is now 0.11 dB (``ac``, tt, schematic). Over u from 1.2 to 6.9 the LSB
to input-unit ratio of 3.2 R moves by about 2.5 %, about 0.2 dB at code 7.

2.3 Tune current at the end of its range at slow_hot
-----------------------------------------------------
With C1 = C2 = 0.88 pF the trim needed 58.7 uA at typical and ran into the
200 uA end at slow_hot, leaving f0 3.1 % low. Because gm = 1/(R + re)
saturates towards 1/R, the high corner gains little from more current. C1 and
C2 went to 0.83 pF, so the typical trim sits near 48 uA and slow_hot near
137 uA.

3. Code change
==============

3.1 VO common mode step of 185 mV
---------------------------------
With both steering gates switched at the same instant, VO's common mode jumped
by 185 mV on a 0 to 7 step. The emitter node of an off pair floats up to about
0.9 V, so its switch needs a gate near 1.6 V to conduct, while the other switch
stops near 1.3 V. For a moment both are off, the tail collapses and then
charges VO. Slowing both gates alike with a gate resistor cut the step only to
44 mV. The cure has two parts. The code receiver's drivers are starved, so a
steering gate rises over about 8 ns and falls over about 30 ns, and the two
switches of a segment overlap through every change. The emitter node of the
pair turning on then discharges slowly enough for the VO common-mode loop to
follow. With a receiver that switched in under a nanosecond and overlapped,
the step was still 182 mV at typical (``code_step``, tt, schematic); with the
starved drivers it is 23 mV.

4. Convergence
==============

4.1 Operating point lost at some codes and corners
--------------------------------------------------
With the code receiver in place the operating point failed at some codes
(code 3 at typical, code 0 at slow_cold), every node ending as NaN, while the
core with an ideal code receiver converged. A shunt of 1 GOhm from every node
(``.option rshunt=1e9`` in the fixture) together with the hints of
``benches/hints.sp`` cured typical, where all eight codes now converge. A
trial receiver with a single NMOS input stage and plain inverters did not cure
slow_cold and made typical fail at two codes, so it was dropped and the
comparator receiver kept. The cause at the other corners and in some mismatch
samples is not found yet; the rows that depend on it are listed in
``signoff/pending``.

5. Testbenches
==============

5.1 Common-mode loops opened together
-------------------------------------
With all three loops opened at once the V1 loop gain rose from -0.3 dB at
10 kHz to +19 dB at 1 MHz, because the other two open loops coupled back into
V1. The bench now opens one loop at a time and keeps the others closed.

=============================
Boost biquad: design notes
=============================

Each failure met while the design was built is kept here with its cause and
its fix. Figures are from schematic simulations at the named corner.

1. Operating point
==================

1.1 Newton iteration fails at random
------------------------------------
A DC operating point of the whole biquad from zero failed at random codes,
tune currents and corners, with every node NaN after the first two Newton
iterations. gmin stepping, source stepping and the transient fallback rescued
some cases and not others, and the pattern moved with the smallest change
(half of the code-0 points over five corners and four tune currents from
20 to 200 uA failed, none at code 7). It
did not go away with ideal resistors in place of rppd, with other pivot or
iteration options, or with ``rshunt`` values from 1e9 to 1e12 alone. A
power-up transient from the dead circuit settles at every corner, and Newton
iteration started from its end converges in a few iterations to the same
state (tt, code 0, itune 50 uA: VO 1.40777 V at the end of the ramp and
1.40777 V from Newton). The circuit has one operating point there and the
simulator fails to reach it from zero, so every bench now takes its operating
point from ``benches/powerup.sp``: a 100 ns ramp of vdd, itune, iref and the
input level, then settling, and the end state as nodesets
(``benches/nodesets.sp``) for the Newton solution that follows. Nodesets on
30 nodes were not enough, and 75 were not at slow_hot (1.9).

1.2 Dead state singular at -20 C
--------------------------------
The power-up starts from the dead circuit, whose DC solution is all zeros. At
slow_cold and fast_cold every junction and channel is cut off so hard that
the matrix is singular and the transient fallback had to take over, which then
left a wrong start. ``.option rshunt=1e12`` (1 pS from every node) makes that
state regular. Against node conductances of 5 uS and more it changes no
figure beyond the fourth digit (ac at tt without and with it: f0 error 0.259
and 0.260 %, top boost 12.758 and 12.757 dB, phase spread 3.68 and 3.69 deg). ``itl4=50`` lets a power-up step at slow_hot converge where the
default of 10 iterations cut the step to nothing.

1.3 Band-gap core and its start-up removed
------------------------------------------
The first bias cell made vcm = 1.45 V with a band-gap core, a shunt regulator,
a start-up circuit and a hold logic on the two currents. The operating point
failed inside it at every corner ("trouble with xq1", the core device). The
cell now has no self-biased part: vtn is a plain diode on the itune pin, vpb a
PMOS diode fed by a cascoded itune copy, vnb a diode on iref, and vcm is one
VBE plus 0.6 V from a 100 uA iref branch. A VBE multiplier tried first for vcm
is a local shunt loop; its power-up transient failed at the cold corners
("trouble with xqvbe"), and a plain diode plus rppd drop replaced it. vcm is
1.41 V at slow_cold, 1.40 V at tt and 1.30 V at fast_hot (block run of the
bias cell), so every tail keeps its headroom as VBE moves.

1.4 Code receiver latch removed
-------------------------------
The code receiver held a NOR latch between the level restorer and the output
drivers, which made a second stable state for Newton to find. The t and c
chains are now plain inverters from the restored level and its complement.
The starved output stages rise in about 8 ns and fall in about 30 ns, so the
two switches of a segment still overlap through every change.

1.5 Self-heating off
--------------------
With the kit's default selft = 1 the VBIC thermal limiter of an npn13G2 at
zero current returned NaN at hbt_wcs and -20 C, and every DAC segment holds
one pair at zero current. Every npn13G2 has selft = 0. The kit gives
rth = 3.26 kK/W (4/Nx)^0.9 = 11.3 kK/W for Nx = 1. The hottest devices are the
output followers, 150 uA at about 1 V of VCE (0.15 mW, 1.7 K above the die);
a unit pair transistor at slow_hot carries 110 uA at about 0.8 V (0.09 mW,
1.0 K), and matched pairs share that rise.

1.6 Common mode 80 mV above vcm
-------------------------------
With the itune copy for vpb uncascoded, its drain sat at 1.6 V against 0.5 V
on the core tails, the fixed loads carried about 10 % too much, and the CMFB
held V1, V2 and VO 60 to 110 mV above vcm at the edge of its range. A cascode
on the copy, with its gate on vcm, puts its drain at the tails' level, and the
nodes now sit within 20 mV of vcm at every corner.

1.7 VO common mode at 1.70 V
----------------------------
The VO loads were first sized for 19 Iu, counting the signal and the null pair
of each boost segment. A segment has one tail for both, so the DAC adds 3.5 Iu
and VO carries 15.5 Iu (both sides). The fixed loads overran the node and its
common-mode loop ran out of range. The VO loads were resized to 62 fixed and
16 controlled load units a side.

1.8 Newton misses from the power-up guesses at slow_hot
-------------------------------------------------------
With the core extracted, the third trim step of ``overload`` and of the
``vce`` trim at slow_hot (itune 121.8 uA) found no operating point from the
guesses of a settled power-up: gmin and source stepping failed, and so did
the fallback transient, which switched the supply on at full value. The
fallback now ramps the supply over 100 ns and runs 2 us, as the power-up
does, and it converges there (``overload``, slow_hot). The circuit has one
operating point; only the starting point changed.

1.9 The transient fallback lands away from the power-up state
-------------------------------------------------------------
At slow_hot, itune 103 uA (the second trim step of ``ac``), Newton failed
from the guesses of a settled ramp with gmin and source stepping, and the
transient fallback of 1.8 returned an operating point whose -90 degree
frequency was 370.9 MHz, while Newton from a fuller start gives 380.8 MHz
there. The fallback's state is no settled state of the ramp: with a 10 us
fallback it gave the same 391.1 MHz at 144 uA where the ramp's end with
Newton gives 401.3 MHz, and looser tolerances moved it from 361 to 371 MHz
(scratch decks copied from ``ac``, slow_hot). When a change of code reused
the guesses of the code-0 ramp, code 1 fell back the same way and its boost
read 2.77 dB against 3.14 dB from its own ramp. The cause was the start, not
the circuit: the guesses covered 75 signal, bias and code nodes, and the
emitters, tails and inner nodes of every unit started from zero. With a guess
on every node of the project's cells (209 nodes; inside the drawn core the
12 tails, ctl and the common-mode amplifier, which its layout labels)
Newton converges without gmin stepping in one analysis (2.4 s for the whole
run against 34 s through the fallback). Without the core's tails and
common-mode amplifier it fell back again. ``benches/nodesets.py`` writes
those nodesets from the cells, and every operating point starts from its own
600 ns ramp: at slow_hot the ``ac`` bench now runs with no fallback, its
trim ends at 136.65 uA (144.02 uA before, reached over the wrong second step)
and the largest boost error is 0.30 dB (0.32 dB). A ramp before each
operating point is still needed: at slow_hot Newton from another code's
guesses needs the fallback. The ramp was cut from 1.5 us to 600 ns, since
start-up settles within 100 ns of the ramp's end (``startup``); tt and
slow_cold give the same figures to the last printed digit.

1.10 One ramp a run
-------------------
With a ramp before every operating point (1.9), ``ac`` ran 10 to 12 ramps a
corner and ``psrr`` 10 a mismatch sample, and the sign-off run took 47 to
52 minutes on 8 cores. A move from the last settled state was tried first: a
300 ns transient that starts in the last code's operating point and steps
the code bits to the next code. At slow_hot Newton missed from its end at
code 2 (after code 1), dynamic gmin stepping failed and true gmin stepping
converged (``ac``, slow_hot). A scratch deck copied from ``ac`` at slow_hot
showed why. After the move every node with a guess was within 5 mV of the
operating point, except the emitters of the pairs that had just switched off
(e3, e4 and tn of xs1a and xs1b), which float and rise slowly and were
169 mV below it. After a ramp at code 2 every off pair's emitters are 150 to
157 mV below their level, and Newton converges from there. Neither an
iteration limit of 1000 nor the solved operating point itself as the guess
let Newton converge without gmin stepping at code 2.

Next, the states of the three bits were each taken from a 300 ns transient
from a kept code-0 state with the bit stepping at 1 ns. That gave the figures
of the ramp-per-point runs at the five corners, but with the planted fault
``crossed_lsb.patch`` at slow_hot Newton at code 2 fell back to the
transient operating point, and code 2 read 5.480 dB against 5.639 dB from
its own ramp (``ac``, slow_hot, fault applied, each way). The bit states now
come from ramps, which gives 5.639 dB there with no fallback.

Every run now takes one ramp at code 0 and keeps that code-0 state, and no
state starts from another code's:

* a new itune (a trim step) comes from a 300 ns transient from the code-0
  state, with itune moving over 20 ns, and becomes the code-0 state,
* codes 1, 2 and 4 come from their own ramps, and each end is kept as that
  bit's state,
* every other code takes the code-0 state plus the change that each of its
  bits made in its own state, since a bit moves only its own segments and
  receiver. A code with a bit that has no state yet (code 7 alone, as in
  ``power``) takes a ramp of its own.

Two costs of the old ramp went too. The dead state is all zeros at code 0,
so that ramp starts from it without solving it (``uic``), where solving it
took dynamic gmin stepping and about 5 s. The control loops over the 235 guesses
took about 1.5 s a pass while the plots of earlier analyses were kept, and
0.05 s in the constants plot, so they now run there and the other plots are
destroyed.

Newton still needs dynamic gmin stepping after some ramps and sums at tt,
slow_hot and fast_hot, as it did after the ramps before. It converges every
time, and no run took true gmin stepping or the transient fallback. Every
figure of ``ac`` agrees with the ramp-per-point runs at the five corners
within 0.001 dB, 0.001 degree and 0.0001 %. The largest changes are at tt,
where the top-code boost reads 12.794 dB against 12.793 dB and the largest
step error 0.1247 dB against 0.1237 dB. The supply gains of every code of
``psrr`` at two mismatch samples agree within 0.0001 dB. The figures of
``cmfb``, ``noise``, ``power``, ``code_step``, ``thd`` and ``vce`` are the
same at tt and at slow_hot or fast_cold, and the benches that take code 7
alone reach it by its own ramp, as before. ``model`` moves within Newton's
tolerance (model boosts by 0.001 dB, the eye by 0.02 %). The CPU time of
``ac`` fell from 239 to 77 s at tt and from 249 to 92 s at slow_hot, and
that of ``psrr`` from 220 to 75 s a sample (``signoff sim``, two runs at a
time on a shared machine).

1.11 Fixed time steps of the transient benches
----------------------------------------------
``overload`` held its transient to 10 ps steps over 350 ns and ``thd`` to
10 ps over 380 ns, about 400 s of CPU time a corner each, and ``startup`` to
1 ns over the 22 us of its four scenarios. Both 10 ps benches now take 20 ps
steps, which still give 125 points a period at 400 MHz and 1000 at 50 MHz.
The burst of ``overload`` starts at 90 ns instead of 150 ns, and both of its
windows moved with it (40 ns before the burst, and 50 ns from 130 ns after
its end). ``startup`` keeps its events and the 3 us after the last one,
which must exceed the 2 us limit, and takes steps of up to 5 ns. THD reads
the same -65.925 dBc at tt and -49.037 dBc at fast_cold. The gain error
after overload reads 0.101 dB against 0.095 dB at tt and 0.482 dB against
0.477 dB at fast_cold. The settling reads 100.0 ns against 100.7 ns at tt
and 99.6 ns against 100.4 ns at slow_hot, each scenario within 1.1 ns. The
CPU time at tt fell from 529 to 165 s (``overload``), from 404 to 157 s
(``thd``) and from 285 to 112 s (``startup``), with the operating points of
1.10. ``code_step`` was tried with 100 ps steps and its code step 100 ns
earlier, and its common-mode move read 27.5 mV against 28.8 mV, so its
transient was left as it was.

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
(``unit_quarter``) took the damping to 1.375 gm/2.

2.2 Boost below the DAC's gm count
----------------------------------
At code 7 the DAC's gm count gives K/A = 4.2 (seven LSBs of 0.61 input units
at 1 MHz), while the boost at f0 gives 3.2 to 3.4: 20 to 27 % less over the
five corners. The block benches ``dac_segment.sp`` and ``vo_node.sp``
(``make dac``) name the cause. The LSB and the input unit keep their ratio to
0.05 % at 400 MHz, so the injected current is not lost. The VO pole (1.36 to
1.53 GHz, 263 to 318 fF and 329 to 444 Ohm a side) adds about 1 % with the
damping predistortion instead of removing any, because the VO impedance
multiplies the A path and the DAC current alike. The loss is the trim. It sets
-90 degrees at the output at code 0, where the buffer lag (3.4 to 4.8 deg), the
pair phase and the coupling of the seven off segments through their junction
capacitances (3.0 to 3.8 % of an on segment, at -89 deg) add 10 to 13 degrees
that the ideal biquad does not have. The trim therefore sets gm/C about 13 %
above 400 MHz, and K/A at f0 falls as the square of f0 over that frequency.
With the VO conductance above OTA11's VO group (4 to 7 %), a model built from
these block figures reproduces the biquad's K/A within 1.8 % at every corner.
The LSB degeneration is the one calibration: it is set at tt for
K/A = 3.3 at code 7, and the ``ac`` rows hold the boost steps at every corner
(top-code boost 12.4 to 12.9 dB).

2.3 Tune current at the end of its range at slow_hot
----------------------------------------------------
Because gm = 1/(R + re) saturates towards 1/R, the high corner gains little
from more current. With R = 1.03 kOhm the trim needed 190 to 200 uA at
slow_hot and left no room for the capacitance of the drawn core. R is now
0.91 kOhm in every unit by count, and slow_hot trims near 110 uA, tt near
45 uA and fast_cold near 24 uA.

2.4 THD of -30 dBc at fast_cold
-------------------------------
At fast_cold the trim sits near 24 uA, where the input unit (2R per side)
carried only 37 mV of I R against the 100 mV peak of the full-scale input, and
was overdriven (-30.1 dBc at code 7, -33.0 dBc at code 0, so the DAC added
3 dB). The input unit now has 4R at the same current and the LSB about 6.4 R,
both twice the linear range, and THD at fast_cold is -47 dBc. A 4R unit at
twice the current was also tried (-61 dBc), but its tail had 0.13 V left at
slow_hot. The DC gain A falls to about 0.09 (-21 dB at tt).

2.5 Peaking on the extracted core
---------------------------------
With the drawn core extracted, each VO side carries 92 fF of the core's own
wiring and each V2 side 45 fF, against the 25 fF and 15 fF that had been
estimated for the whole node. At tt the code-0 response then peaked by
0.34 dB and code 7 reached 13.21 dB, a boost error of 0.54 dB (``ac``, tt,
extracted core). The estimated loads now stand only for the wiring outside
the core (10 fF on VO, 5 fF on V2), and C1 grew from 23.4 um to 24.2 um a
side, since Q follows the square root of C2 over C1. That left -0.05 dB at
code 0 and an error of 0.12 dB at tt; 24.6 um overshot to -0.23 dB. The
trim at slow_hot rose to about 136 uA.

3. Code change
==============

3.1 VO common mode step of 185 mV
---------------------------------
With both steering gates switched at the same instant, VO's common mode jumped
by 185 mV on a 0 to 7 step. The emitter node of an off pair floats up to about
0.9 V, so its switch needs a gate near 1.6 V to conduct, while the other switch
stops near 1.3 V. For a moment both are off, the tail collapses and then
charges VO. Slowing both gates alike with a gate resistor cut the step only to
44 mV. The code receiver's drivers are starved, so a steering gate rises over
about 8 ns and falls over about 30 ns, and the two switches of a segment
overlap through every change. The emitter node of the pair turning on then
discharges slowly enough for the VO common-mode loop to follow.

4. Start-up and collector voltages
==================================

4.1 VCE above 1.5 V while the bias comes up (open)
--------------------------------------------------
During a 100 ns ramp with both currents present, V2 rose to 1.64 V while V1
was still near 0.5 V, and OTA22's V1 pairs (base on V1, emitter pulled to
ground by their tail) saw 1.64 V of VCE (``vce``, tt). The same pattern, a
node whose pull-down waits for a lagging node, appears when the currents
arrive late. The attempts, each a ``vce`` run of the four bias scenarios:

1. The fixed loads come from vpb, which had 5.4 pF to vdd; the itune copy
   needed about 120 ns to pull it down while the tails were on from the
   start. Without that capacitor (the load gates' own capacitance ties vpb
   to vdd at 100 MHz) the ramp gave 1.29 V at tt, but the late-current
   scenarios reached 1.50 V at tt and 1.65 V at fast_cold. A soft start of
   the tail line (50 kOhm into the tail gates) gave 1.73 V and was dropped.
2. The tail line held at ground until iref flows (vnb), because itune alone
   drives every tail while the loads, the CMFB and vcm are dead: 1.57 V at tt
   and 1.61 V at fast_cold, when both currents arrive together.
3. The hold released only once vcm is up, with vcm decoupled by 1 pF instead
   of 3.7 pF: the both-late case fell to 1.12 V, but the ramp rose to 1.55 V
   at tt and iref-last reached 1.63 V at fast_cold.
4. The hold released by a copy of a load unit, so the tails start when the
   loads conduct: the late-current scenarios fell to 1.10 V at tt and
   0.99 V at fast_cold, the supply ramp stayed at 1.46 V at tt and 1.63 V at
   fast_cold, and at slow_cold the trim found no pole and the common mode
   settled in 2.85 us (a whole CI run). The hold was taken out again.
5. The level mirror of vcas widened to 80 um / 0.5 um and the itune copy's
   cascode to 80 um (block findings 2 and 4 of section 5), with the core
   extracted. At fast_cold the worst fell to 1.51 V, but at tt itune
   arriving first rose from 1.51 V to 2.11 V: the wide cascode lets the
   load line follow vcm as iref arrives, V1 runs ahead of VO, and OTA11's
   VO pairs take the difference. The level mirror alone raised the supply
   ramp at tt from 1.26 V to 1.48 V (``vce``, tt, copies of the cell, each
   change alone). Both were taken back.

Attempts 2 to 5 were runs on copies of the cell or were taken back; the
bias cell is as after attempt 1. Each of them moved the peak to another
scenario, so the next attempts bound the collector nodes by structure
instead, whatever arrives first (4.4). The sign-off run before them gave
1.81 V at slow_hot (``ramp``, OTA11's VO pairs at 121.6 ns, V1 at 1.82 V
with VO at 0.67 V), 1.69 V at fast_cold, 1.59 V at slow_cold and 1.51 V at
tt. The figures below are ``vce`` runs on the schematic with the core
extracted:

6. Clamps on V1 and V2 only, the level shift of each reference a fixed
   current from an iref PMOS line. While VO was still below one VGS, the
   shift held the reference near 0.7 V and V1 rose to the reference plus
   one VSG before the pull-down took the load current: 1.58 V in ``ramp``
   at slow_hot with a 2 um sense PMOS and a 20 um pull-down, 1.59 V (and
   1.62 V in ``itune_first``) with 8 um, 40 um and a 0.45 V shift
   (itune 136.65 uA).
7. The shift current a copy of the follower current, so it vanishes with
   the base node: 1.24 V in ``ramp`` and 1.27 V in ``itune_first`` at
   slow_hot. At fast_cold the V2 clamp then held V2 near a lagging V1 while
   VO ran on, and OTA34's V2 pairs reached 1.67 V (``ramp``, 97.9 ns); the
   new 10 us ramp stopped at slow_hot on a timestep too small at 6.65 us.
   Clamps on VO against V2 and the inputs cured both (fast_cold ``ramp``
   1.12 V, slow_hot ``ramp_10us`` 0.97 V).
8. The references released without iref (a 500 kOhm pull-up in place of
   the keeper), to stop a ring of the three clamps that oscillates while
   only itune flows. At fast_cold V1 then reached 2.03 V in
   ``itune_first``: the 1 MOhm across the bench's iref source still feeds
   about 2.7 uA, vcm and the loads come partly up, and nothing held V1.
   Taken back.
9. The capacitor from each node to its pull-down gate raised from 60 to
   150 fF. During the 100 ns ramp at slow_cold VO rose from 0.57 to 1.64 V
   within 5 ns while V2 fell to 0.82 V, faster than the sense current
   charges the pull-down gate, and OTA34's V2 pairs saw 1.61 V (``ramp``,
   122 ns). With 150 fF the edge alone turns the pull-down on: 1.22 V at
   slow_cold, 1.10 V at fast_cold and 1.15 V at slow_hot in ``ramp``, and
   the ring of attempt 8 no longer forms (``itune_first`` at fast_cold
   1.13 V in 58 s of CPU; the ``ramp`` and ``itune_first`` decks of these
   runs repeated with the new cell).

The table below gives the largest VCE of each scenario after attempt 9
(``vce``, schematic with the core extracted, itune from the bench's trim).
Every figure meets the 1.5 V of ``vce_max``. The 10 us ramp at tt and
slow_cold ran with 10 ns steps, the others with 2 ns (``benches/vce.py``).

.. list-table::
   :header-rows: 1

   * - Scenario (V)
     - tt
     - slow_cold
     - slow_hot
     - fast_cold
     - fast_hot
   * - ramp
     - 1.054
     - 1.255
     - 1.147
     - 1.105
     - 1.014
   * - late_bias
     - 0.912
     - 1.126
     - 1.254
     - 0.889
     - 0.756
   * - itune_first
     - 0.983
     - 1.358
     - 1.337
     - 1.098
     - 1.029
   * - iref_first
     - 1.006
     - 1.097
     - 1.040
     - 0.985
     - 0.940
   * - code_step
     - 1.046
     - 1.195
     - 1.156
     - 1.032
     - 0.990
   * - hf400
     - 1.056
     - 1.235
     - 1.149
     - 1.071
     - 1.005
   * - ramp_1us
     - 1.061
     - 1.206
     - 1.406
     - 1.137
     - 0.961
   * - ramp_10us
     - 1.089
     - 1.208
     - 1.364
     - 1.152
     - 0.977
   * - itune (uA)
     - 64.8
     - 119.1
     - 200.0
     - 33.3
     - 50.0

The clamps add about 57 fF to each side of V1, V2 and VO (4.4), and the
trim answers with more current: 64.8 uA at tt against 50.8 uA before, and
at slow_hot the trim ends at its 200 uA limit with the pole at 386.8 MHz
(136.65 uA and 400 MHz before). The filter rows move with them (4.5).
The scenarios take 521 to 739 s of CPU a corner at tt, slow_cold, fast_cold
and fast_hot, and about 890 s at slow_hot, where the 10 us ramp alone takes
290 s: near 1.3 V of supply the nodes ring for about 1 us, with or without
the clamps. The trim comes on top (about 500 s at slow_hot, whose search
ends at the limit).

4.2 CMFB sense collectors at 1.6 V
----------------------------------
The CMFB diodes sit at vdd less one VSG, so at 2.75 V and 85 C the sense
HBTs had about 1.6 V of VCE. NMOS cascodes now carry the sense collectors,
with their gate on vcas = vcm + 0.6 V. A cascode gate only 0.3 V above vcm
saturated the sense devices (0.02 V of VCE at tt), because the hv NMOS has
about 1 V of VGS with its source lifted.

4.3 Hold replaced by rest resistors
-----------------------------------
The first fix for a late bias current was a hold logic that pulled V1, V2 and
VO to ground through NMOS switches of 0.3 to 0.5 mA. That forward-biased the
base-collector junctions of the input and DAC devices by about 0.85 V. That
hold is gone. Each of V1, V2 and VO leans on a vdd divider (vrest, 0.58 vdd)
through 200 kOhm of rhigh, so before either current arrives every node sits
near vrest and no junction is driven. At 5 uS a side the resistors leave Q
unchanged.

4.4 Collector clamps (tried, not in the cells)
----------------------------------------------
A conducting pair's VCE is its collector node less its base node plus one
VBE, and a pair whose base is below one VBE has its emitter at ground, so
its VCE is the whole collector node. The clamps of attempts 6 to 10 gave
every side of V1, V2 and VO a clamp cell that pulls it down once it rises
about 0.4 V above the base node of any pair whose collector it carries.
They bound VCE at every corner but moved the transfer function (4.5), so
they are not in the committed cells, and the cell files and their block
bench were not kept. The table below lists the clamps, one a node side.

.. list-table::
   :header-rows: 1

   * - Collector node
     - Base nodes watched
     - Pairs
   * - v1p, v1n
     - vop, inn (von, inp)
     - OTA11's VO group, input unit
   * - v2p, v2n
     - v1n, vop (v1p, von)
     - OTA22's V1 and VO groups
   * - vop, von
     - v2n, inp (v2p, inn)
     - OTA34's V2 group, DAC signal pairs

Each base node had one reference cell: a wide NMOS (10 um / 0.5 um)
follower and a copy of its current through 45 kOhm, so the reference sits
one VGS below the base node and 0.45 V up. The sense PMOS of a clamp, gate on
the reference and source on the collector node, conducts once the node is
one VSG above the reference. The PMOS VSG and the NMOS VGS move together
over the corners, so the threshold stays near 0.35 to 0.45 V at every
corner, where a diode drop would leave 0.75 to 0.9 V at the cold corners.
The sense current (an 8 um / 1 um hv PMOS) into 200 kOhm of rhigh drives a
40 um / 0.5 um hv NMOS pull-down. With the base node
below one VGS the follower is off, its current copy and the shift are gone,
and the node is held near one VSG above ground. A 150 fF capacitor from the
node to the pull-down gate turns the pull-down on with a fast edge (4.1,
attempt 9). The references draw 20 uA each from vnb (160 uA in all).

A block bench ran one clamp and its two references on the bias cell, and
its figures (five corners, itune 20 to 200 uA, schematic) do not depend on
itune. The table below gives them; the differences are collector node less
base node, with the base at 1.45 V unless stated.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow_cold
     - slow_hot
     - fast_cold
     - fast_hot
     - Limit
   * - current at 0.10 V (uA)
     - 0.005
     - 0.000
     - 0.028
     - 0.001
     - 0.051
     - 1
   * - current at 0.32 V (uA)
     - 0.84
     - 0.12
     - 1.62
     - 0.39
     - 3.41
     - 5
   * - difference at 10 uA (V)
     - 0.386
     - 0.445
     - 0.352
     - 0.416
     - 0.337
     - 0.30 to 0.60
   * - difference at 1 mA (V)
     - 0.529
     - 0.575
     - 0.507
     - 0.553
     - 0.506
     - 0.30 to 0.60
   * - node at 1 mA, base at 0.6 V (V)
     - 1.18
     - 1.23
     - 1.27
     - 1.10
     - 1.15
     - 1.40
   * - capacitance on the node at 400 MHz (fF)
     - 45.9
     - 45.5
     - 46.0
     - 46.9
     - 46.6
     - 60
   * - capacitance on a base node (fF)
     - 10.6
     - 10.3
     - 10.7
     - 10.5
     - 11.0
     - 15

The 1 mA holds keep VCE = hold + VBE at or under 1.45 V at slow_cold and
1.3 V at the hot corners. At full scale the largest difference across a
clamp in the biquad is 0.01 V (``vce`` ``hf400``, slow_hot), where the
clamp draws nanoamperes, against 113 uA of signal current on a V1 side.
With 1 Vppd held at 400 MHz and code 7 (the ``hf400`` deck at five times
the amplitude, slow_hot, itune 200 uA) VO rises 0.32 V above V2, and no
pull-down gate rises above 85 mV, so the sense current stays under 0.5 uA.
At the hot corners the onset sits only 0.02 to 0.03 V above that
difference.

4.5 Clamps move the transfer function
-------------------------------------
With the clamps in, the code-0 response at the pole frequency falls by
about 1.1 dB, the trim needs more current and slow_hot runs out of it. The
table below compares ``ac`` before (commit e3d0c4f) and after (the clamps
of 4.4), schematic with the core extracted.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt before
     - tt after
     - slow_hot before
     - slow_hot after
     - Limit
   * - itune after trim (uA)
     - 50.8
     - 64.8
     - 136.7
     - 200.0
     - 20 to 200
   * - pole frequency error (%)
     - 0.03
     - 0.38
     - 0.31
     - 3.31
     - 5
   * - top-code boost (dB)
     - 12.79
     - 12.56
     - 12.37
     - 12.08
     - 12
   * - code-0 boost (dB)
     - -0.05
     - -1.12
     - -0.14
     - -1.26
     -
   * - boost steps against the transfer function (dB)
     - 0.12
     - 1.12
     - 0.30
     - 1.26
     - 1 at tt, 1.5
   * - phase spread (deg)
     - 5.9
     - 5.0
     - 6.2
     - 4.8
     - 10
   * - smallest tail VDS (V)
     - 0.49
     - 0.44
     - 0.24
     - 0.17
     - 0.2

The boost steps at tt (1.12 dB against 1 dB) and the tail headroom at
slow_hot (0.17 V against 0.2 V, at the 200 uA trim) are missed. The same
run at tt with the references in and the six clamps taken out gives
itune 52.7 uA, a code-0 boost of +0.04 dB and boost steps within 0.22 dB,
so the cause is on the collector side of the clamps, not the followers on
the base nodes. The gate of each sense PMOS sits on a reference node behind
45 kOhm, which two clamps share (gop feeds the clamps of v1p and v2p), so
the sense PMOS capacitances couple the collector nodes of different
integrators to one another, and each node carries the 150 fF capacitor in
series with the pull-down gate. Two changes were run at tt on copies of the cells (``ac``, tt, no ``vce``
run yet). A 200 fF capacitor from each reference node to ground brings the
code-0 boost back to +0.02 dB (boost steps within 0.43 dB, top-code boost
13.10 dB, phase spread 5.4 deg) but the trim still ends at 63.9 uA. A 2 um
sense PMOS with a 20 um pull-down and 75 fF gives -0.32 dB at code 0,
0.32 dB of boost steps, a phase spread of 7.6 deg and 62.9 uA. The coupling
through the shared reference nodes is therefore the loss of Q, and the
rise of the trim comes from the collector side of the clamps in either
size. A reference capacitor also slows the reference, so the ``vce`` runs
must be repeated with it.

Attempt 10 took both changes together: a 200 fF capacitor (cap_cmim,
11.5 um square) on every reference node and 2 um / 1 um sense PMOS devices,
with the 40 um pull-down and its 150 fF kept for the fast edge of attempt 9
(``ac`` at tt and slow_hot, copies of the cells, no ``vce`` run). At tt the
trim ended at 60.5 uA with the code-0 boost at +0.08 dB and the boost steps
within 0.36 dB, which meets every ``ac`` row. At slow_hot the trim still ran
to its 200 uA end with the pole 2.3 % low, and the smallest tail VDS was
0.171 V against the 0.2 V of ``tail_headroom``.

The analysis of why the collector nodes cannot be bounded this way within
the tune range: gm = 1/(R + re) is close to 1/R at slow_hot, where the trim
before the clamps sat at 136.7 uA and the 200 uA pin end gives only about
5 % more gm. Every femtofarad on V1, V2 and VO must be paid for in gm, and a
clamp strong enough to hold 1.3 mA within 5 ns (attempt 9) carries a
pull-down and a coupling capacitor of about 40 to 60 fF on each node side,
4 to 6 % of V1 and V2 and 15 to 20 % of VO. So the slow_hot trim reaches
the pin end and the tails lose their headroom, whichever of the sizes above
is taken. A clamp with under about 15 fF a node side, or C1 and C2 reduced
by what the clamps add (C2 is in the drawn core, so that needs its layout
redrawn), would be needed. The clamps were therefore taken out of the cells
again, and the row ``vce_max`` stays open with the best figure of the
sign-off run in ``signoff/pending``.

5. Block runs
=============

``make blocks`` runs every block bench at the five corners and itune 20, 35,
50, 100, 150 and 200 uA (180 runs), and ``make crossings`` at four
crossings of the ranges (ss at -20 C with typical passives, ff at 85 C and
2.25 V, ss with bcs passives, ff with wcs passives at 85 C and 2.75 V).
The first record below was 100 of 180 and 80 of 144 runs passing their own
bounds, with the benches holding the signal nodes at vcm by controlled
sources. The benches now load each block with its real neighbours, and
``make blocks`` with the committed cells (commit 3830990, 83 min with a
sign-off run sharing the machine) passes 93 of 180 runs: bias 0 of 30,
buffer 24, cmfb 15, code_in 23, ota34_core 15 and the units 16. From 20 to
50 uA every block passes at every corner except bias, whose misses there are
items 2 and 7 below. Seven runs gave no value because no solver setting of the runner
(sparse or KLU, with and without the power-up hints and gmin steps) found
their operating point (bias at slow_cold and fast_cold at 50 uA and at tt and slow_hot at
100 uA; cmfb at slow_cold at 50 uA and at fast_cold and fast_hot at
100 uA); the runner's power-up hints cover fewer nodes than the biquad's
(1.9), which was not tried on them yet. ``make crossings`` has not been
run again with the committed cells. The failures found in the first record
are below; all are still open, and the second record misses the same
figures where its runs give values:

1. Above about 100 uA the degeneration takes the tail headroom: at 200 uA the
   input unit's tail keeps 0.11 to 0.19 V, V1 and VO sit 130 to 190 mV above
   vcm, and the VO loop runs out of range. slow_hot trims near 112 uA, so
   this corner has little margin.
2. The PMOS pair feeding vcas is in triode at the slow corners at every itune
   (0.13 V short), since vcas near 1.97 V leaves little of 2.25 V.
3. The CMFB cascodes and sense tails leave saturation at the slow corners
   from 150 uA.
4. The itune copy for vpb is in triode at slow_hot and 200 uA (load ratio
   0.83).
5. A unit tail is not saturated at 0.3 V of VDS above about 150 uA.
6. vcm moves by up to 22 mV (32 mV at ff with wcs passives) under its base
   current load.
7. With no current at 2.75 V, vrest sits at 1.59 V.
8. At ff with wcs passives the 0.6 V drops of vcm and vcas grow to 0.71 V.

Figures per run are in ``build/blocks/corners.csv`` and
``build/blocks/crossings.csv``, which ``make blocks`` and ``make crossings``
write.

6. Testbenches
==============

6.0 Inputs at 2.9 V while the supply ramps
------------------------------------------
The level sources of ``benches/fixture.sp`` that cancel the 1.45 V input
level during a power-up were connected the wrong way round, so at the start
of every ramp the inputs sat at 2.9 V behind 50 Ohm with vdd at zero, and the
input devices' base-collector junctions fed the dead circuit (VO at 0.93 V in
the dead state; the log of every ramp listed sipr at 2.9 V). With guesses on
every node (1.9), the dead state of mismatch sample 4 then found no operating
point at all, and the run was void (``psrr``, tt sample 4). Reversed, the
inputs ramp from zero with the supply, the dead state is all zeros, and it
converges (the same sample's dead state, scratch deck). The start-up figures
and every operating point before this fix came from the wrong ramp; the
operating points themselves are the same, since Newton ends where the
circuit has its one state.


6.1 Common-mode loops opened together
-------------------------------------
With all three loops opened at once the V1 loop gain rose from -0.3 dB at
10 kHz to +19 dB at 1 MHz, because the other two open loops coupled back into
V1. The bench now opens one loop at a time and keeps the others closed.

6.2 Absent bias currents fed from the supply
--------------------------------------------
``benches/vce.py`` placed 1 MOhm beside each bias current source, from the
held supply to the itune and iref pins. While a scenario held a current
off, that resistor still drove about 2 uA into its pin, so ``late_bias``,
``itune_first`` and ``iref_first`` never saw an absent current. The worst
VCE at tt was 1.62 V in ``iref_first`` (clean-clone CI run of 108ce27) and
is 2.13 V without the feed (``vce``, tt). The shunts now return each pin
to ground through 100 MOhm, which takes about 10 nA from a pin at 1 V.
The VCE figures of 4.1 were taken with the feed.

6.3 Timestep too small in the 10 us ramp at slow_hot
----------------------------------------------------
With the shunts to ground, the 10 us supply ramp at slow_hot stopped on a
timestep too small at 6.13 us, with the supply near 1.38 V, in the vcm
diode of the bias cell, and it did so again with 10 MOhm shunts. The same
deck ran to the end with 2 ns steps and 1 MOhm shunts, and with 1 ns steps
and 100 MOhm shunts (copies of the deck, one run each). The nodes ring near
that supply level (4.1), so the largest step of a slow ramp is now 1 ns,
which makes the 10 us ramp about 210 s of CPU at slow_hot and about 105 s at
the other corners.

7. Output offset
================

The differential output offset is judged by ``offset``: both inputs at the
same 1.45 V level, code 7, itune 51 uA (the tt trim), one operating point a
sample of a 20-sample fixed-seed mismatch run at tt, schematic with the
drawn core extracted. The bench also prints the differential DC of V1, V2
and VO, the buffer's share (output less VO) and the input of the trim pair.

7.1 Output offset of 8.2 mV
---------------------------
Without a loop the output offset was 4.4 mV rms and 8.2 mV worst (sample 19)
against a DC output of 18 mVppd at full scale, 51 mV rms and 95 mV worst
referred to the input through A = 0.086 (``offset``, tt, 20 samples, commit
e3d0c4f cells). VO carried 2.3 mV rms and the buffer 3.6 mV rms. Scratch
copies of the same decks, with the kit's mismatch switched on for one group
of devices at a time (``mm_ok``, samples 1 to 6), gave these shares:

.. list-table::
   :header-rows: 1

   * - Group with mismatch
     - At VO (mV rms)
     - At the output (mV rms)
   * - output followers XQfp, XQfn
     - 0.00
     - 3.70
   * - OTA11 VO group (four unit pairs)
     - 2.20
     - 2.20
   * - OTA11 PMOS loads
     - 0.99
     - 0.98
   * - OTA11 input unit
     - 0.38
     - 0.38
   * - V1 common-mode loop
     - 0.00
     - 0.00
   * - OTA22, OTA34, DAC, bias, V2 loop, rest resistors
     - 0.03
     - 0.03

Only OTA11 reaches VO at DC, since the V1 integrator forces
A gm vin - gm VO plus its own offset current to zero, and the V2 and VO
offsets move V1 and V2 instead. The VO clamps and the follower sinks add
little: the followers alone give 3.7 mV against 3.6 mV for the whole buffer.
The cause is the kit's HBT mismatch, which draws the emitter area of every
npn13G2 with 10 % sigma whatever Nx is, so two devices differ in VBE by
3.7 mV sigma. A larger follower does not help, and 16 followers a side in
parallel would still leave 0.9 mV at 16 times the base load on VO.

The fix is ``offset_loop``. A PMOS pair of 160 um / 8 um (0.18 mV sigma
by the kit's 4.5 mV um) senses outp - outn behind 100 kOhm, with a long NMOS
mirror whose gm is a fifth of the pair's, and a Miller integrator of 5 pF
drives an NMOS trim pair between v1p and v1n. Its two 22 uA tails come from
vnb and the degeneration sits between the sources, so the trim reaches
+-44 uA of V1 current (16 mV of VO at tt) at 0.6 V of input and draws no DC
through the resistor. PMOS sources of twice the bias diode return the tail
current, and V1 sits 8 mV higher than without the loop (tt). The loop
crosses at 4.9 kHz with 88 degrees of phase margin at tt, 2.7 kHz at
slow_hot and 8.9 kHz at fast_cold with at least 86 degrees (scratch copies of
the operating point at code 7 with a test source in series with the
reference filter). At tt the output noise is 360 uV rms (``noise``), THD
-66.2 dBc (``thd``) and the least CMFB phase margin 72.6 degrees (``cmfb``),
as without the loop, and the supply power 9.93 mW against 9.69 mW
(``power``).
With it the output offset is 0.16 mV rms and 0.26 mV worst (sample 15),
1.8 mV rms and 3.1 mV worst referred to the input (``offset``, tt,
20 samples), and the trim input spans -0.28 to +0.37 V of its 0.6 V. The loop passes no DC signal: the
equalizer is a high-pass of about 5 kHz ahead of its transfer function.
The loop's instance stands last in ``biquad_core``: the kit draws mismatch
in netlist order, so every other device keeps its draw and a sample of any
bench compares with the same sample without the loop.

7.2 Newton fails from a dead offset loop
----------------------------------------
With the first loop, whose mirror and pair run at 0.27 uA a side, the power-up
ramp ended with the mirror still off (dio at 0.16 V against 0.95 V), the
sense gates 0.5 V high behind 200 kOhm, and the integrator 0.4 V from its
settled level. At slow_hot, code 0 and itune 105 uA (the second trim step of
``ac``) Newton, gmin and source stepping failed, the transient fallback
returned a state with the loop unsettled, and the trim ended at 184 uA with a
top boost of 11.98 dB (``ac``, slow_hot). Scratch runs of that point showed
that Newton converges when the bias of the loop is near its settled state,
even with the integrator 0.35 V off, and fails while the mirror is off. The
supply ramp now lifts dio through 0.7 pF to vdd, the sense resistors are
100 kOhm (0.4 us with the gate capacitance, bulk on vdd), and each trim-gate
filter section is 100 kOhm and 0.5 pF. A kick of 1.35 pF overshot to 1.15 V
at slow_hot and failed the same way, so the kick is sized for dio near
0.9 V at the end of the ramp. Newton then converges without the transient
fallback at code 0 and 7 at every corner (scratch copies of the power-up and
operating point at itune 26 to 140 uA), in every operating point of ``ac``
at tt and slow_hot and in every sample of ``offset``. Without mismatch the
output offset is below 1 uV at every corner.

7.3 Supply rejection 14 dB lower through the integrator
-------------------------------------------------------
The sense pair's drains carry the supply at 100 MHz, since its gates and
bulk follow vdd there: n1 moved by 1.3 V and the integrator output by
2.0 V for 1 V on the supply, and a single 100 kOhm, 0.5 pF section left
52 mV on the trim gate. Mismatch sample 2 then gave 58.3 dB of supply
rejection against 72.6 dB without the loop, and sample 1 61.1 dB against
66.1 dB (``psrr``, tt). Each trim gate now has two sections, 1000 times
down at 100 MHz, and sample 1 gives 65.5 dB and sample 2 75.8 dB (``psrr``,
tt, two samples). The other 18 samples have not been run with the loop.

7.4 Top boost 0.1 dB lower from the loop's load (open)
------------------------------------------------------
The first trim pair (16 um / 2 um) with its PMOS sources added about 20 fF to
each V1 side, 2 % of C1, so Q fell by 1 % and the top boost by 0.10 dB
(12.70 dB against 12.79 dB, ``ac``, tt). The trim pair is now 4 um / 1 um,
which leaves the sources and the 100 kOhm sense resistors on the outputs:
the top boost is 12.72 dB at tt and 12.31 dB at slow_hot (``ac``), against
12.79 dB from the same bench at tt without the loop and 12.37 dB at slow_hot
in the sign-off run of commit c924622. C1 has not been trimmed for the
sources' 10 fF a side.

7.5 Common-mode settling after power-up 439 ns (open)
-----------------------------------------------------
With the loop the common modes of V1, V2, VO and the output settle within
10 mV 439 ns after the supply ramp at tt, against 101 ns without it
(``startup``, tt; 344, 329 and 26 ns in the late-current scenarios). The
limit is 2000 ns. At the end of the ramp the integrator still holds the trim
pair steered to one side, whose tail then sits near 50 mV of VDS (0.05 V at
slow_hot, code 0) and carries a third of its current, so the V1 load
current differs from the trim current until the loop settles. A single
44 uA tail under a plain pair keeps that current constant, but Newton then
failed again at slow_hot, code 0, itune 105 uA (scratch copy of the power-up
and operating point), so it was taken back before ``startup`` finished. In
the clean-clone CI run of commit 108ce27 the settling takes 207 to 744 ns
over the five corners.

7.6 VCE while only iref flows (open)
------------------------------------
``vce`` gives 2.22 V at fast_cold in ``late_bias`` (OTA11's VO pairs,
xo11.xb1.xq1, 106 ns after both currents start), and in ``iref_first``
2.13 V at tt, 2.09 V at fast_hot, 1.99 V at slow_hot and 1.87 V at
slow_cold, each in OTA11's VO pairs within 80 ns of itune's arrival (``vce``
in the clean-clone CI run of commit 4185561, schematic with the core
extracted, itune at the corner's trim). In ``late_bias`` at fast_cold both
V1 sides reach 2.15 V while VO is still at 0.83 V, the pattern of 4.1. In
``iref_first`` the loop is biased while no OTA tail is. Its integrator
rails, the trim pair steers all of one tail to one side, and the PMOS return
of the other side pulls that V1 side towards vdd (2.38 V at tt against
0.78 V on the other side, with VO near 1.46 V). When itune arrives, OTA11's
VO pairs take the difference. A trim current that follows itune as well as
iref (tails and returns from both lines) would remove this share, but that
was not built or run. The loop's share was measured only with the bench of
6.2, which fed the absent current (1.89 V with the loop against 1.08 V
without it, fast_cold, ``iref_first``).

8. Tuning logic
===============

8.1 Lock slower than the plan
-----------------------------
A plain binary search, six bits on 32-cycle windows and three on 256-cycle
windows, locked in 20 to 85 us in the testbench's master model, because one
short window resolves only about 3.5 % and an upper bit set wrongly is then
walked back one code a window. A short count within one count of the scaled
target is now measured again over 256 cycles, and the search stops at the
first long count inside the dead band, which counts as the first of the two
in-band windows. The worst lock is 13.0 us from reset release (search done
by 10.9 us), about 5 us at the tt-like master (``fll_tb``, RTL, commit
396d147 and the clean-clone run of e9bf18a), against the about 8 us of architecture section 13. It stays open
in ``signoff/pending`` (fll_lock_time).

8.2 Master corners of the testbench
-----------------------------------
With 910 Ohm of degeneration and the tt lock at code 127, a master 40 %
slower than tt needs more than code 511. The testbench takes the fast-like
master 40 % faster (lock near code 60) and the slow-like one 25 % slower
(code 420), and uses the 40 % slower master as the case above the top code,
where the code rests at 511 with locked low. Near the top codes one count
spans several codes, so a lock there is accepted when the final code's
model count is within 1.25 counts of the target.

8.3 Cell models in Icarus, and d_cosim bridges
----------------------------------------------
The kit's standard-cell Verilog does not compile in Icarus as shipped
(``ifnone`` on edge paths), and its flip-flops read the delayed nets of
``$setuphold``. ``rtl/icarus_cells.sh`` writes a copy under build/ without
the specify blocks and with each delayed net tied to its pin, so the reset
test on the routed netlist checks function only, not timing. Under d_cosim
with Icarus the vectors map top bit first, and an ``adc_bridge`` with an
unknown band between in_low and in_high gives Icarus two rising edges a
clock edge (0 to x and x to 1), so the bridge takes in_low equal to in_high.

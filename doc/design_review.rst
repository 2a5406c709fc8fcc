==============================
Boost biquad: design review
==============================

1. Review of the plan
=====================

The plan was reviewed before any circuit was drawn, by reading and hand
calculation against the specification and its limits, with one small
large-signal model of the degenerated pairs. A second review of the plan later
worked two more cases by hand. Every finding with a failing case is listed in
the next table, with the fix taken and the test or run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - THD at fast_cold, code 7, 200 mVppd at 50 MHz. u falls to 1.2 and with
       A = 0.55 the internal nodes reach 70 to 86 mV peak, about -26 dBc.
     - serious
     - DC gain set by unit count. The plan took A = 0.3. The design goes to
       A = 0.15 (one input-type unit against four feedback units), see S1.
     - ``thd`` at every corner (row ``thd``)
   * - R2
     - 200 mVppd at 400 MHz, code 7: VO must exceed what OTA4 can carry, VO runs
       towards a rail and VCE reaches about 2 V.
     - serious
     - A clamp on each VO side in the buffer cell. With A = 0.15 the VO swing
       at full scale stays inside the linear range of the VO pairs (S1).
     - ``vce`` scenario ``hf400``, ``overload`` (row ``gain_after_overload``)
   * - R3
     - A code change with signal flowing dumps up to 1 mA per side into VO
       while a segment and its compensation switch apart.
     - serious
     - Code receiver in the vdd domain (``code_in``). Every segment's current
       always flows, steered from one edge between its signal pair and an
       identical null pair on VO.
     - ``code_step`` at every corner (row ``code_step_common_mode``),
       ``vce`` scenario ``code_step``
   * - R4
     - Tail headroom at slow_hot with u0 = 2.5: 0.11 to 0.16 V.
     - serious
     - u0 = 2 (R = 2 re at the nominal tune current), VCM = 1.45 V, wide tails.
     - ``ac`` prints the smallest tail VDS (row ``tail_headroom``, at least 0.2 V)
   * - R5
     - Buffer cascode at slow_cold: with its body at vss the cascode cannot lift
       the follower collector, and a gate at vdd gives VCE 1.55 V at fast_cold.
     - serious
     - Cascode gate from a ground-referenced level made in the buffer cell,
       body at vss.
     - ``vce`` at every corner; buffer operating point in the block check
   * - M1
     - Tuning table row u0 = 3 needs 4.2 times the nominal tune current.
     - minor
     - u0 = 2 kept; table corrected.
     - ``ac`` trim at every corner
   * - M2
     - Internal node levels held only near 50 MHz.
     - minor
     - Levels stated at 50 MHz; 400 MHz handled by S1 and R2.
     - ``overload``
   * - M3
     - LSB of 3.3/7 input units is no small integer ratio.
     - minor
     - The LSB is a half-current pair with 3.8 R, whose gm over the input unit
       stays within 1 % for u from 1.2 to 6.9.
     - ``ac`` (rows ``boost_steps``, ``boost_steps_typical``)
   * - M4
     - Planted faults named the wrong guards.
     - minor
     - The crossed LSB segment is guarded by ``boost_monotonic``.
     - ``[[fault]]`` ``tests/faults/crossed_lsb.patch``
   * - M5
     - Eye channel poles at 416 MHz give 10.26 dB at 625 MHz.
     - minor
     - Poles at 425 MHz.
     - ``model`` bench (stretch row ``eye_opening``); ``tests/test_model.py``
       checks the channel's loss at 625 MHz
   * - M6
     - During power-up the buffer VCE may reach 1.75 V before CMFB3 settles.
     - minor
     - ``vce`` scans the supply ramp.
     - ``vce`` scenario ``ramp``
   * - S1
     - Fast_cold, code 7, 200 mVppd at 400 MHz with A = 0.3: the VO pairs limit
       at 96 mV, VO runs into its clamp and stays there down to about 30 mV of
       input. The small-signal rows and ``vce`` do not see it.
     - serious
     - A and K halved together (A = 0.15, K = 0.5 at code 7) and node scaling
       gm3 = 2 gm, gm2 = gm/2, so VO stays about 65 mV peak at full scale.
     - ``overload`` at every corner (row ``gain_after_overload``)
   * - S2
     - vdd arrives before itune and iref: nothing pulls V1, V2 or VO down, and
       when itune arrives OTA11's input pair sees about 2 V of VCE.
     - serious
     - First weak NMOS pull-downs held on until both currents flow; they
       forward-biased junctions (R10) and were replaced by 200 kOhm rest
       resistors to a vdd divider. Still open (``signoff/pending``).
     - ``vce`` scenarios ``late_bias``, ``itune_first``, ``iref_first``;
       ``startup`` with both orders

2. Review of the first transistor cut
=====================================

The first transistor cut was read cell by cell, its benches were run at tt and
slow_cold, the tt response was fitted to the specification's transfer
function, and the corners were worked by hand from the netlists and the kit's
model cards. The findings with a failing case are listed in the next table.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R6
     - The tt response fits H(s) only with a parasitic pole near 2.8 f0 on
       VO. The LSB is about 0.6 input units by count, yet K/A at f0 is 3.3
       where the count gives 4.2, and the cell comments gave a wrong ratio.
     - serious
     - The comments now give the ratio by count. A block bench of one DAC
       segment into the real VO load and a VO-node bench name the loss per
       corner: not the VO pole (which adds about 1 %) but the 10 to 13
       degrees of lag at the trim point, which set gm/C 13 % high (design
       note 2.2). The LSB stays calibrated at tt, and the boost steps are
       held at every corner.
     - ``benches/blocks/dac_segment.sp`` and ``vo_node.sp``; ``ac`` rows
       ``boost_steps`` and ``boost_top`` at every corner
   * - R7
     - No operating point away from tt: NaN from the band-gap core of
       ``bias`` and the latch of ``code_in``, and from the HBT thermal
       limiter at zero current.
     - serious
     - ``bias`` has no self-biased core (vcm is one VBE plus an rppd drop),
       ``code_in`` has no latch, self-heating is off on every npn13G2, and
       every operating point starts from a power-up transient at the same
       corner (design notes 1.1 to 1.5).
     - every bench at every corner; ``make blocks`` over itune 20 to 200 uA
   * - R8
     - A failed ``meas`` in the trim kept its old f90 and the bisection went
       on with stale data.
     - serious
     - The trim is a secant search on ln(itune) against ln(f0) from 50 uA and
       ends the run at the first step without a -90 degree crossing.
     - ``tests/test_trim.py`` runs the trim on a deck that has no crossing
   * - R9
     - At slow_hot the trim sat near 137 uA and 5 % more node capacitance put
       it at the 200 uA pin end; with the changes of R7 it reached 200 uA.
     - serious
     - R lower by 12 % in every unit by count; the slow_hot trim is now near
       110 uA. THD at fast_cold was rerun and led to the input unit change of
       design note 2.4.
     - ``ac`` prints ``itune_ua`` at every corner; ``thd`` at fast_cold
   * - R10
     - At 2.75 V with the bias absent or the hold on, the CMFB sense HBTs
       reach 1.8 to 1.9 V of VCE, the hold forward-biases base-collector
       junctions, and the buffer follower reaches 1.6 V.
     - serious
     - NMOS cascodes on the CMFB sense collectors with their gate on vcas, a
       ground-referenced level 0.6 V above vcm. The node hold is gone; 200
       kOhm rest resistors tie V1, V2 and VO to a vdd divider, so no node
       floats and no junction is driven. The power-up scenarios still reach
       1.81 V at slow_hot and 1.69 V at fast_cold with the core extracted
       (open, design note 4.1).
     - ``vce`` scenarios ``ramp``, ``late_bias``, ``itune_first`` and
       ``iref_first`` at every corner
   * - R11
     - One wildcard row in ``signoff/pending`` hid every row, also those met
       at tt.
     - serious
     - Each open row stands by name with its best figure.
     - the pending list that CI prints
   * - M7
     - The DC gain was A = 0.15 (-16.5 dB), so 200 mVppd gives 30 mVppd.
     - minor
     - Stated in the datasheet. The input unit change of design note 2.4
       lowers A to about 0.09 (-21 dB at tt); a higher-gain mode is later
       work.
     - datasheet section 1
   * - M8
     - ``.ci/run`` on a clean clone took 109 minutes, most of it in failed
       operating points running every fallback.
     - minor
     - Operating points no longer fail; a failed trim step ends the run.
     - the time of ``.ci/run`` recorded in the README
   * - P1
     - ngspice's transient fallback returned an operating point away from
       the power-up state (a second trim step 2.6 % low at slow_hot, a
       code-1 boost 0.36 dB low when codes shared guesses), because the
       guesses covered 75 nodes and the emitters and tails started at zero.
     - serious
     - A guess on every node of the cells (``benches/nodesets.py``, 209
       nodes) from a 600 ns ramp before each operating point (design note
       1.9).
     - every bench at every corner: the clean-clone CI run of c924622 has no
       run that took the fallback; ``tests/test_nodesets.py``
   * - P2
     - The fixture's level sources were reversed, so every power-up started
       with the inputs at 2.9 V and a dead supply, and one mismatch sample
       found no dead state.
     - serious
     - Sources reversed (design note 6.0).
     - ``psrr`` over its 20 samples and ``startup`` at every corner
   * - P3
     - ``.ci/run`` takes 46.5 minutes against the 30 that CI aims at.
     - minor
     - Open in ``signoff/pending`` (ci_time).
     - the time of ``.ci/run`` recorded in the README

3. Review of the corners, layout and model landings
===================================================

The clean-clone run of the corners landing was repeated, its netlists,
design notes and figures were read, and four runs were made on a copy of the
project: the whole tt response fitted to H(s), f0 at a fixed tune current
over temperature, the output offset over the 20 mismatch samples, and a
PRBS7 eye of the transistor biquad. The findings with a failing case are
listed in the next table.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R12
     - VCE at power-up: 1.81 V at slow_hot (``ramp``, OTA11's VO pairs with
       V1 ahead of VO), 1.74 V and 1.61 V in the late-current scenarios,
       1.69 V at fast_cold, 1.59 V at slow_cold, 1.51 V at tt.
     - serious
     - Collector clamps against the base nodes of each pair were built and
       bound VCE at 1.41 V at every corner in every scenario, but their
       capacitance took the slow_hot trim to the 200 uA pin end and the tail
       headroom to 0.17 V, and at tt the boost steps to 1.12 dB. They are
       not in the cells (design notes 4.1 attempts 6 to 10, 4.4, 4.5). Open
       in ``signoff/pending``.
     - ``vce`` at every corner, with supply ramps of 100 ns, 1 us and 10 us
   * - R13
     - The specified H(s) holds at f0 only: the model's lowest pole pair is
       near 600 MHz with Q 0.90 to 1.01, a fit of the tt response misses by
       2.5 dB and 33 degrees, and the code-0 response levels off at
       -6.5 dB above 1 GHz.
     - serious
     - The datasheet states where H(s) holds, gives the pole pair, the real
       pole and gm/C per corner from the model, and names the cause of the
       floor (the off DAC segments' junction capacitance into VO, shown by
       the model with and without the block run's leakage).
     - ``model`` prints ``real_pole_mhz`` and ``code0_1g25_db`` with and
       without the leakage; ``ac`` prints ``code0_1g25_db``; datasheet
       sections 1 and 6
   * - R14
     - With itune held at its 27 C trim, f0 is 426.0 MHz at -20 C and
       370.5 MHz at 85 C, and the datasheet did not say that itune must
       follow temperature.
     - serious
     - Stated in the pin table, with the figures of the record.
     - ``make f0_temp`` (datasheet section 8.1)
   * - R15
     - Output offset over the 20 mismatch samples at tt: 4.4 mV rms and
       8.1 mV worst, against 8.6 mV of full-scale output.
     - serious
     - An offset loop senses the outputs and steers a trim current into V1
       (design notes 7). Over the same samples the offset is 0.16 mV rms
       and 0.26 mV worst in the offset bench's own run.
     - ``offset`` over 20 samples at tt (row ``output_offset``, at most
       1 mV)
   * - M9
     - ``.ci/run`` installed its packages into the first python3 on PATH,
       which fails on an externally managed system Python.
     - minor
     - A virtual environment under build/ from ``requirements.txt``, made by
       ``make venv`` and used by every target and by ``.ci/run``.
     - ``.ci/run`` on a clean clone with the system's Python first on PATH
   * - M10
     - The pin range of itune is 20 to 200 uA, while ``make blocks`` passes
       93 of 180 runs and fails above about 100 uA.
     - minor
     - The pin table gives the verified range: the blocks from 20 to 50 uA
       at every corner, the biquad at its trim at every corner. The blocks
       above 100 uA are not mended.
     - ``make blocks``; open in ``signoff/pending`` (block_regions)
   * - M11
     - CI took 3,146 s, most of it in a 600 ns ramp before every operating
       point.
     - minor
     - One ramp a run at code 0 and one for each bit, other codes and trim
       steps from those states, shorter transient steps (design notes 1.10
       and 1.11).
     - the time of ``.ci/run`` recorded in the README
   * - R16
     - ``vce`` fed about 2 uA into a bias pin held off: 1.62 V at tt, 2.13 V
       without the feed.
     - serious
     - Pin shunts returned to ground (design notes 6.2).
     - ``tests/test_vce.py``; ``vce`` at every corner
   * - R17
     - The datasheet said the VO clamp holds each VO side within about
       VCM +- 0.2 V, which a 400 MHz overload beyond full scale does not show.
     - minor
     - Claim withdrawn; the input must stay within full scale.
     - none bounds VO on overload; ``overload`` judges the gain after it

4. Review of the automatic tuning plan
======================================

Architecture section 13 adds a master-slave tuning loop. Its plan was worked
by hand with a describing function of the unit pair, a state model of the
master and a behavioural model of the loop logic, and the fixes are folded
into that section. The findings are listed in the next table, with the run
that covers each; a row whose run is not built yet is open in
``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - T1
     - With the pairs' own limiting setting the amplitude, the master runs
       at its large-signal Gm, near 150 mV at every corner, and f_m falls
       to 0.63, 0.88 and 0.99 of gm/(2 pi 4C) at fast_cold, tt and
       slow_hot.
     - serious
     - The amplitude is regulated near 20 mV peak by a peak detector on the
       tail of a small cross-coupled pair.
     - the ``master`` bench at every corner; open (tuning_master)
   * - T2
     - A 0.8 uA step at fast_cold moves the count by 3.5 of 230, wider than
       the dead band of one count, so 18 % of offsets never lock.
     - serious
     - A 9-bit DAC of 0.4 uA steps (1.7 counts at the lowest trim).
     - the logic testbench, target swept over one whole DAC step
       (``fll_tb``); the DAC's own bench, open (tuning_dac)
   * - T3
     - The f0 budget booked half the ratio span and no master-side item.
     - serious
     - Master nodes as replicas of V1 and V2, the ratio measured on
       transistors at every corner, the locked f0 itself as the gate.
     - the closed loop at every corner; open (tuning_closed_loop)
   * - T4
     - The logic kept counting with tune_auto at 0 and the code had no
       ends, so it walked to an end with locked asserted and a stopped
       master hung the handshake.
     - serious
     - Reset while tune_auto is 0, a fresh search on its rise, a saturating
       code, locked falling outside four counts, a handshake that times out
       in the refclk domain.
     - the logic testbench cases (``fll_tb``)
   * - T5
     - Lock took 21 to 25 us of transient a corner, 28 to 66 times the
       longest transient of CI.
     - serious
     - Short windows for the upper search bits; a 2 us slice at tt timed
       first; the closed loop in CI only if it fits.
     - the timed slice; open (tuning_closed_loop)
   * - T6
     - An 8-bit counter wrapped at the first search step at fast_cold.
     - minor
     - A 10-bit saturating counter.
     - the logic testbench (``fll_tb``)
   * - T7
     - With refclk stopped the code froze and locked stayed asserted.
     - minor
     - A watchdog clocked by mclk.
     - the logic testbench (``fll_tb``)
   * - T8
     - The master starts from roundoff only, since devices are silent in
       ngspice and the ramp is symmetric.
     - minor
     - A one-shot asymmetric start current at rstn rising.
     - the start-up time of the ``master`` bench at every corner; open
       (tuning_master)
   * - T9
     - The spur limit was referred to a full-scale output with A = 0.15.
     - minor
     - 190 uVppd at the differential output.
     - the spur bench; open (tuning_closed_loop)
   * - T10
     - A 3 sigma figure from 20 samples understates sigma.
     - minor
     - 3 x 1.37 x s.
     - the mismatch run of master and slave; open (tuning_closed_loop)

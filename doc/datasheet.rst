=====================================================
jinboostbiquad: programmable-boost equalizer datasheet
=====================================================

1. Function
===========

The equalizer is a fully balanced g_m-C biquad with current injection. Three
double-input OTAs (OTA11, OTA22, OTA34) and the grounded capacitors C1 and C2
set the -90 degree frequency of code 0 at f0 = 400 MHz, with Q = 1 as the
gain there over the DC gain. A boost OTA injects a current
proportional to the input into the output node VO, which adds -K s^2 to the
numerator:

.. code-block:: text

   H(s) = (A w0^2 - K s^2) / (s^2 + s w0 + w0^2),   w0 = gm / C

On the jw axis the numerator is real and positive, so the boost changes the
gain at f0 and leaves its phase at -90 degrees. The boost at f0 over the
low-frequency gain is 20 log10(1 + K/A), and the 3-bit code sets
K/A = 3.3 code / 7. The low-frequency gain A is about 0.09 (-21.3 dB at 1 MHz
and tt, ``ac`` in the sign-off run of section 4), so 200 mVppd at the input
gives about 18 mVppd at the output. An offset loop (section 3.5) takes the
DC out of the output below 2.6 to 8.4 kHz, so A holds from about 50 kHz up
and the equalizer passes no DC.

The specified H(s) is met at f0, where the rows of section 4 judge it: the
-90 degree frequency at code 0, the boost of each code there and the phase
at 400 MHz against code. Away from f0 the circuit is not the two-pole
section of the formula. It has a third node (VO) and the output buffer, and
the trim sets -90 degrees at the output, so gm/C of the loop lies 10 to
14 % above 400 MHz. The model of section 6 gives, at every corner, a lowest
pole pair near 600 MHz with Q of 0.9 to 1.0 and a real pole beside it
(table in section 6), and a fit of the tt response to H(s) from 10 to
625 MHz misses by about 2.5 dB and 33 degrees. Above about 1 GHz the code-0
response levels off instead of falling (about -6.5 dB over the gain at
1 MHz, ``ac`` at 1.25 GHz). The seven DAC segments that are off at code 0
still couple the input into VO through the junction capacitances of their
signal pairs, and against the capacitance of VO that coupling is a constant
ratio at high frequency. The model's block run measures that leakage
(``dac_leak_ff``), and without it the model's code-0 response keeps falling
(section 6).

The eight codes are given in the next table. The target is the
specification's, the transistor figures are from ``ac`` at tt and the
model's from ``model`` at tt, both in the sign-off run named in the table.
Both are taken at the trimmed f0, as gain there over the gain at 1 MHz.

.. include:: codes.rst

``doc/boost_codes.png`` shows the response of every code beside the model
and the ideal H(s), and ``doc/phase_code.png`` the phase at 400 MHz against
code (``doc/plots.py`` on the model folder of the clean-clone CI run of
commit c924622, tt, schematic with extracted core).

2. Pins
=======

The pins are listed in the next table. The IP holds no synthesised logic:
the code pins drive the transistor code receiver directly.

.. list-table::
   :header-rows: 1

   * - Pin
     - Kind
     - Value
   * - vdd, vss
     - supply
     - 2.5 V, 2.25 to 2.75 V; vss is ground and substrate
   * - inp, inn
     - analog input
     - common mode 1.45 V, full scale 200 mVppd; the signal path passes no
       DC (offset loop, low corner 2.6 to 8.4 kHz)
   * - outp, outn
     - analog output
     - emitter followers, 100 fF per side
   * - b0, b1, b2
     - digital input
     - boost code, 1.2 V CMOS, tolerant to vdd
   * - itune
     - current input
     - 20 to 200 uA into the pin, sets every gm; the trimmed value at
       each corner is in section 4. It must follow temperature: held at its
       27 C trim, f0 moves from +6.5 % at -20 C to -7.4 % at 85 C
       (section 8.1). The biquad is verified at its trim at every corner
       (26 to 140 uA); the blocks alone are verified from 20 to 50 uA at
       every corner, and above about 100 uA several of them miss their own
       bounds (design notes 5, listed in ``signoff/pending``)
   * - iref
     - current input
     - 50 uA into the pin, sets the fixed currents

3. Architecture
===============

The figures in this section are design values and results of block benches
and single ``signoff sim`` runs on the schematic from earlier sessions
(design notes 1.3, 2.2, 2.5 and 3.1, and 7 for the offset loop); they were
not run again for this datasheet, whose sign-off figures are those of
section 4.

3.1 Units
---------

Every gm is a count of one replica unit: an npn13G2 pair with rppd
degeneration R = 0.91 kOhm in each emitter and a tail of Iu = 2 itune. One
unit has gm_u = 1/(R + re), with u = R Ie / VT near 1.6 at the typical trim.
Units with the same product R Ie have exactly proportional gm, so half and
quarter units use 2R at Iu/2 and 4R at Iu/4. The input unit carries 4R at Iu,
0.36 gm_u at u = 1.5, because it takes the full-scale input undivided. The
next table gives the groups.

.. list-table::
   :header-rows: 1

   * - Group
     - Input
     - Units
     - gm
   * - OTA11 A
     - vin
     - 1 input unit
     - A gm, A = 0.09
   * - OTA11 B
     - VO
     - 4
     - gm
   * - OTA22 A
     - V1
     - 2
     - gm/2
   * - OTA22 B
     - VO
     - 2 + 1/2 + 1/4
     - 1.375 gm/2, damping raised for the VO pole
   * - OTA34 3
     - V2
     - 8
     - 2 gm
   * - OTA34 4
     - VO
     - 4
     - gm, loads VO with 1/gm
   * - boost DAC
     - vin
     - 1, 2 and 4 LSB segments, each a signal and a null pair
     - K gm

The LSB segment is a pair at Iu/2 with 6.3 R, 0.60 input units by count. Its
gm over the input unit moves by about 2 % for u from 0.8 to 3.2 (fast_cold to
slow_hot), so K/A follows process, temperature and itune. At f0 the boost is
20 to 27 % below the count over the corners (block benches ``dac_segment.sp``
and ``vo_node.sp`` against ``ac``, schematic), because the trim sets -90
degrees at the output, where the buffer lag, the pair phase and the coupling
of the off segments add 10 to 13 degrees; the trim then sets gm/C about 13 % above 400 MHz. The LSB
degeneration is set at tt for K/A = 3.3 at code 7. C2 is a 23.4 um square
cap_cmim (0.83 pF) a side in the drawn core and C1 a 24.2 um square
(0.89 pF), because Q follows the square root of C2 over C1 and the core's
extracted wiring adds 45 fF to each V2 side and 92 fF to each VO side.

3.2 Boost DAC and code receiver
-------------------------------

Every segment's tail current always flows. Two hv NMOS switches steer it
either to the signal pair (inputs on inp, inn) or to an identical null pair
(inputs on VCM), both with collectors on VO, so VO carries the same current at
every code. The code receiver compares each pin with about 0.55 V and drives
the true and complement gates at vdd levels. Its output stages are starved: a
gate rises over about 8 ns and falls over about 30 ns, so both switches of a
segment conduct through a change.

3.3 Common mode and bias
------------------------

V1, V2 and VO each have a differential-pair common-mode loop that sets a
controlled fifth of the PMOS load current. Its sense collectors are cascoded
by hv NMOS devices on vcas. The fixed four fifths come from the PMOS load line
vpb, which is referenced to vdd. The tails, vcm and vcas are referenced to
vss: vtn is a diode on the itune pin, vcm is one VBE plus 0.6 V from a 100 uA
iref branch (1.30 V at fast_hot to 1.41 V at slow_cold), and vcas is 0.6 V
above vcm. Nothing in the bias is self-biased, so there is no start-up
circuit. Before either current flows, 200 kOhm resistors tie V1, V2 and VO to
a vdd divider at 0.58 vdd, so no collector floats towards vdd.

3.4 Output
----------

Each output is an npn emitter follower whose collector is fed through an hv
NMOS cascode with a ground-referenced gate, so the followers stay below
1.5 V of VCE in steady state. During a power-up other pairs still exceed it
(row ``vce_max``, open, section 4). An active clamp sits on each VO side. It
does not hold VO near VCM on a 400 MHz overload, so the input must stay
within full scale (section 8.2).

3.5 Output offset loop
----------------------

The followers and OTA11's VO pairs alone gave 4.4 mV rms of differential
output offset over the 20 mismatch samples at tt (8.2 mV worst), against
about 9 mV of full-scale output. The share was found by enabling the kit's
mismatch on one group at a time: the output followers 3.7 mV rms, OTA11's
VO group 2.2 mV rms, OTA11's loads 1.0 mV rms and its input unit 0.4 mV rms
(``offset`` bench on copies of the cells, samples 1 to 6). The npn13G2
carries the same emitter-area spread whatever its size, so larger followers
would not have removed it.

A loop (``cells/offset_loop.sp``) therefore senses outp against outn
through 100 kOhm per side with a large PMOS pair (160 um / 8 um) in weak
inversion, integrates on 5 pF and steers up to 44 uA of differential
current into V1 through an NMOS trim pair, which OTA11 turns into a VO shift
of up to about 16 mV at tt. What is left is the sense pair's own offset.
The loop crosses at 2.7 to 8.9 kHz over the corners with at least 86
degrees of margin, and two RC sections on each trim gate keep its supply
ripple out of V1 at 100 MHz. The offset after the loop is given in
section 4.

3.6 Tuning logic
----------------

The itune pin is the only tuning mode of this release. The master-slave
loop of automatic tuning is under construction: its logic (``tune_fll`` in
``rtl/``) is built and signed off on its own, while the master oscillator,
the prescaler and the tune DAC are not yet part of the product
(``signoff/pending``). The logic counts mclk, the master divided by four,
over windows of refclk (125 MHz) and searches a 9-bit DAC code, then tracks
one step a 256-cycle window with a dead band of one count. Its ports are
listed in the next table.

.. list-table::
   :header-rows: 1
   :widths: 16 14 70

   * - Port
     - Direction
     - Function
   * - refclk
     - input
     - 125 MHz reference, 1.2 V CMOS
   * - mclk
     - input
     - master frequency over four, from the prescaler
   * - rstn
     - input
     - low resets the logic
   * - tune_auto
     - input
     - 0 holds the logic in reset, a rise starts a fresh search
   * - code[8:0]
     - output
     - DAC code, saturating at 0 and 511
   * - locked
     - output
     - asserted after two windows inside the dead band, cleared outside
       four counts or when refclk stops

Its results are given in the next table, from the clean-clone run of
``.ci/run`` on commit 4185561 (``signoff run signoff/boost_biquad.toml``,
2733 s in all), at RTL with a model of the master and on the routed
netlist. With the planted fault ``fll_compare_swapped.patch`` the same run
counted 44 failed checks.

.. list-table::
   :header-rows: 1
   :widths: 50 20 30

   * - Figure
     - Value
     - Run
   * - failed checks of 254
     - 0
     - ``fll_tb``, RTL
   * - worst lock time from reset release
     - 13.0 us
     - ``fll_tb``, RTL, master model
   * - outputs unknown after reset
     - 0
     - ``fll_tb`` RTL and ``fll_flow`` routed netlist
   * - routing violations
     - 0
     - ``fll_flow``
   * - worst setup and hold slack, slow and fast, 5 % derate
     - 1.25 ns, 0.12 ns
     - ``fll_flow``, routed
   * - cells, area
     - 483, 7738 um2
     - ``fll_flow``, routed

4. Electrical characteristics
=============================

The corners are those of the specification: tt; slow_cold and slow_hot at
ss, 2.25 V, wcs passives, -20 and 85 C; fast_cold and fast_hot at ff, 2.75 V,
bcs passives. Every open figure is listed in ``signoff/pending``. The tables
below come from the clean-clone run of ``.ci/run`` on commit 4185561, which
took 2733 s on 8 cores.

.. include:: characteristics.rst

``doc/thd_psrr_corners.png`` shows the THD at each corner from the clean-clone
CI run of commit c924622, beside the supply rejection of the nominal circuit
(no mismatch) at each corner from ``make plots`` on the benches of the same
commit (91.98 dB at fast_cold to 96.24 dB at slow_hot), both on the
schematic with the core extracted.

5. Power and noise
==================

The supply power at code 7 and tt is given in section 4 (``power``, a
transient's average supply current). The differential output noise from
10 MHz to 1 GHz at code 7 is an estimate from .noise, since ngspice has no
other noise analysis (``noise``, section 4). The model, which sums the .noise
current densities of each block through its own transfer functions, gives
the figure in section 6 (``model``, same run).

6. Model
========

``model/`` holds a Python model of the biquad. It solves the node equations
of V1, V2 and VO, each g + sC from block runs, with the gm of every pair
group, the boost DAC's segments and off-state leakage, the output
conductances and the node capacitances, then the buffer's gain and pole.
The ``model`` bench trims the transistor biquad itself, runs the blocks at
that itune with the loops opened where a group is measured, and compares
the model's boost with the transistors' at every code. The next table gives
the model's figures at tt.

.. include:: model_figures.rst

``doc/eye_model.png`` shows the eye (``doc/plots.py``, model at tt, clean-clone
CI run of commit c924622).

The next table gives the model's poles and the code-0 level above the band
at every corner, beside the transistors' level from ``ac``, from the same
run.

.. include:: model_poles.rst

The planted fault ``tests/faults/ota4_degeneration_doubled.patch`` halves the
width of the degeneration resistors of OTA4's four units, in schematic and
layout, so their resistance doubles. With it the transistors' boost error at
tt rose to 1.60 dB (code 0 at -0.64 dB, code 7 at 14.27 dB; the fault's
``ac`` run at tt in the clean-clone CI run of commit c924622, core extracted
from the patched layout), and the row boost_steps_typical fails. The model
bench was run on the schematic with the same resistance doubled by length
instead, in an earlier session (before the operating-point change of design
note 1.9): the model's Q fell from 0.95 to 0.87 and its K/A at code 7 rose
from 3.30 to 4.36, while the model still followed the transistors within
0.05 dB (``model``, tt, schematic).

7. Layout of the core
=====================

OTA34, the VO common-mode amplifier and C2 are drawn as one cell,
``ota34_core``, by ``layout/ota34_core.py`` (``make layout``). It is
107.4 um by 85.3 um (9163 um2). The twelve unit pairs sit in two rows on
either side of a bus channel, each row ordered V2, VO, V2, V2, VO, V2, so both
groups share one centroid. C2 is four units in v2p, v2n, v2n, v2p order. The
extracted wiring adds 92 fF to each VO side and 45 fF to each V2 side (an
extraction of an earlier session, before the tails were labelled). The
next table gives the results of ``signoff run signoff/ota34_core.toml``
(the clean-clone CI run of commit c924622), extracted. In the clean-clone
run of commit 108ce27 the DRC and LVS results were the same, and the core
bench gave no value because it did not yet include the offset loop's cell.

.. list-table::
   :header-rows: 1

   * - Check
     - Result
   * - DRC, KLayout deck of the kit
     - no violation
   * - LVS
     - 80 devices and 12 ports match
   * - VO common-mode phase margin, core loaded by the biquad
     - 62.2 deg (fast_cold) to 101.0 deg, limit 50 deg

The layout is shown in ``doc/ota34_core_layout.png``.

8. Records
==========

The sweeps below are too long for the sign-off run and are make targets
(``make f0_temp``, ``make thd_sweep`` and ``make eye_codes``, each with
``CORNER=``). Each table comes from one run of its target on the cells of
commit e3d0c4f, on the schematic with the drawn core extracted. Those runs
were made before the offset loop of section 3.5 was added, and they were
not repeated afterwards.

8.1 Pole frequency against temperature
--------------------------------------

itune was trimmed at 27 C and then held while the temperature moved
(``make f0_temp``, tt). The next table gives the -90 degree frequency at
code 0.

.. list-table::
   :header-rows: 1

   * - Temperature (C)
     - f0 (MHz)
     - From 400 MHz (%)
   * - -20
     - 426.0
     - +6.5
   * - 0
     - 414.6
     - +3.7
   * - 27
     - 399.9
     - 0.0
   * - 50
     - 387.9
     - -3.0
   * - 85
     - 370.5
     - -7.4

At a fixed itune the pole frequency leaves the 5 % band below about -5 C and
above about 70 C, because gm follows 1/(R + re) and re follows the thermal
voltage. The itune source must therefore follow temperature (section 2).

8.2 Distortion against amplitude and frequency
----------------------------------------------

The next table gives the THD of the differential output at code 7 after
the trim (``make thd_sweep``, tt and fast_cold, the corner where the trimmed
current and with it the linear range is lowest). The full-scale input is
200 mVppd.

.. list-table::
   :header-rows: 1

   * - Input
     - Frequency (MHz)
     - THD at tt (dBc)
     - THD at fast_cold (dBc)
   * - 100 mVppd
     - 50
     - -78.5
     - -62.7
   * - 200 mVppd
     - 50
     - -65.9
     - -49.0
   * - 300 mVppd
     - 50
     - -57.9
     - -39.2
   * - 400 mVppd
     - 50
     - -51.6
     - -30.4
   * - 200 mVppd
     - 20
     - -65.9
     - -50.2
   * - 200 mVppd
     - 100
     - -65.9
     - -47.7
   * - 200 mVppd
     - 150
     - -57.8
     - -45.6

Every point at or below full scale meets the specification's -36 dBc. At
twice full scale the fast_cold figure is -30.4 dBc, so the input must stay
within its specified range.

8.3 Eye opening against code
----------------------------

The model's vertical eye opening for PRBS7 at 1.25 Gb/s after the eye
channel (two real poles at 425 MHz, 10.0 dB at 625 MHz) is given in the next
table for every code (``make eye_codes``, model at the transistors' trim).

.. list-table::
   :header-rows: 1

   * - Code
     - tt (%)
     - slow_hot (%)
   * - 0
     - 43.0
     - 42.9
   * - 1
     - 76.7
     - 75.1
   * - 2
     - 93.6
     - 91.1
   * - 3
     - 94.5
     - 96.0
   * - 4
     - 86.5
     - 89.8
   * - 5
     - 81.3
     - 82.8
   * - 6
     - 75.9
     - 77.6
   * - 7
     - 71.1
     - 73.1

Code 3 opens the eye widest at both corners. Codes 2 to 4 keep it above
86 %, and the stretch limit of 60 % holds from code 1 upwards.

9. Changes from the original bipolar design
===========================================

The original design is the bipolar boost biquad of the paper on the fully
balanced boost g_m-C biquad with current injection (sections 2 and 3). The
changes and their reasons are listed in the next table.

.. list-table::
   :header-rows: 1

   * - Change
     - Reason
   * - Q = 1 with C1 and C2 of equal node capacitance
     - the boost then equals 1 + K/A at f0
   * - node scaling gm3 = 2 gm, gm2 = gm/2
     - keeps V2 small at full scale and 400 MHz
   * - A = 0.15 first, then an input unit with 4R and A = 0.09
     - a linear VO at 400 MHz full scale (A and K halved from 0.3), then THD
       at fast_cold, where the trimmed current is lowest
   * - segmented DAC with null pairs
     - constant VO current at every code, no common-mode step
   * - code receiver in the vdd domain, starved drivers
     - 1.2 V logic steers hv switches, and the switches overlap
   * - hv PMOS loads with a CMFB on each node, cascoded sense collectors
     - supply rejection with load gates referenced to vdd, and sense VCE
       below 1.5 V at 2.75 V
   * - rppd degeneration, R lowered to 0.91 kOhm
     - TC of 170 ppm/K against 3100 ppm/K for rsil, and trim room at slow_hot
   * - vcm from one VBE plus an rppd drop
     - no self-biased core, and tail headroom that follows VBE
   * - VO clamp
     - added against VO running to a rail on overload at A = 0.3 (review R2),
       before A was halved; it does not bound VO on a 400 MHz overload
       (section 3.4)
   * - output offset loop into V1
     - the npn13G2 followers and VO pairs leave several millivolts of
       offset, against 9 mV of full-scale output
   * - emitter followers with hv NMOS cascodes
     - every npn13G2 VCE below 1.5 V in steady state


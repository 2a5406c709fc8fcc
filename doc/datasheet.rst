=====================================================
jinboostbiquad: programmable-boost equalizer datasheet
=====================================================

1. Function
===========

The equalizer is a fully balanced g_m-C biquad with current injection. Three
double-input OTAs (OTA11, OTA22, OTA34) and the grounded capacitors C1 and C2
set two poles with Q = 1 at f0 = 400 MHz. A boost OTA injects a current
proportional to the input into the output node VO, which adds -K s^2 to the
numerator:

.. code-block:: text

   H(s) = (A w0^2 - K s^2) / (s^2 + s w0 + w0^2),   w0 = gm / C

On the jw axis the numerator is real and positive, so the boost changes the
gain at f0 and leaves its phase at -90 degrees. The boost at f0 over the DC
gain is 20 log10(1 + K/A). The 3-bit code sets K/A = 3.3 code / 7, so the
boost steps from 0 dB to 12.67 dB. The DC gain A is 0.15.

2. Pins
=======

The pins are listed in the next table.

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
     - DC coupled, common mode 1.45 V, full scale 200 mVppd
   * - outp, outn
     - analog output
     - emitter followers, 100 fF per side
   * - b0, b1, b2
     - digital input
     - boost code, 1.2 V CMOS, tolerant to vdd
   * - itune
     - current input
     - 20 to 200 uA into the pin, about 50 uA at typical, sets every gm
   * - iref
     - current input
     - 50 uA into the pin, sets the fixed currents

3. Architecture
===============

3.1 Units
---------

Every gm is a count of one replica unit: an npn13G2 pair with rppd
degeneration R in each emitter and a tail of Iu = 2 itune. With R = 2 re at
the nominal current (u = R Ie / VT = 2), one unit has gm_u = 1/(R + re). Units
with the same product R Ie have exactly proportional gm, so half and quarter
units use 2R at Iu/2 and 4R at Iu/4. The input unit carries 2R at Iu, 0.6 gm_u
at u = 2. The next table gives the groups.

.. list-table::
   :header-rows: 1

   * - Group
     - Input
     - Units
     - gm
   * - OTA11 A
     - vin
     - 1 input unit
     - A gm, A = 0.15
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

The LSB segment is a pair at Iu/2 with 3.2 R. Its gm over the input unit
moves by about 2.5 % for u from 1.2 to 6.9, so K/A follows process,
temperature and itune.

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
controlled fifth of the PMOS load current. The fixed four fifths come from
the PMOS load line vpb, which is referenced to vdd. Tails, VCM (a band-gap
reference at 1.45 V) and the cascode levels are referenced to vss. A hold
signal pulls V1, V2 and VO down through weak NMOS devices until both bias
currents flow.

3.4 Output
----------

Each output is an npn emitter follower whose collector is fed through an hv
NMOS cascode with a ground-referenced gate, so no npn13G2 sees more than
1.5 V across collector and emitter. An active clamp holds each VO side within
about VCM +- 0.2 V.

4. Performance
==============

The next table gives the typical figures. They are schematic simulations by
`signoff sim` of the named bench at the tt corner; no layout is drawn yet.

.. list-table::
   :header-rows: 1

   * - Figure
     - Typical
     - Limit
     - Bench
   * - pole frequency error after trim
     - 0.02 %
     - 5 %
     - ``ac``
   * - trimmed itune
     - 49.8 uA
     - 20 to 200 uA
     - ``ac``
   * - top-code boost
     - 12.71 dB
     - at least 12 dB
     - ``ac``
   * - boost steps against the transfer function
     - 0.11 dB
     - 1 dB
     - ``ac``
   * - phase spread at 400 MHz
     - 3.8 deg
     - 10 deg
     - ``ac``
   * - THD, 200 mVppd at 50 MHz, code 7
     - -51.3 dBc
     - -36 dBc
     - ``thd``
   * - supply power, code 7
     - 10.1 mW
     - 25 mW
     - ``power``
   * - least CMFB phase margin
     - 75.3 deg
     - 50 deg
     - ``cmfb``
   * - output noise, 10 MHz to 1 GHz (estimate from .noise)
     - 387 uV rms
     - 1500 uV rms (stretch)
     - ``noise``
   * - VO common-mode move on a code step 0 to 7 and back
     - 23 mV
     - 100 mV
     - ``code_step``
   * - 400 MHz gain after a 1 Vppd burst, against ac
     - 0.17 dB
     - 1 dB
     - ``overload``
   * - common-mode settling after power-up, four orders
     - 351 ns
     - 2000 ns
     - ``startup``

At the other four corners the operating point still fails at some codes and
trim steps, so no figure is given there. The supply rejection over its 20
mismatch samples and the largest VCE have no finished run yet. Every open row
is listed in ``signoff/pending``.

5. Changes from the original bipolar design
============================================

The original design is the bipolar boost biquad of the paper on the fully
balanced boost g_m-C biquad with current injection (sections 2 and 3). The
changes and their reasons are listed in the next table.

.. list-table::
   :header-rows: 1

   * - Change
     - Reason
   * - Q = 1 with C1 = C2
     - the boost then equals 1 + K/A at f0
   * - node scaling gm3 = 2 gm, gm2 = gm/2
     - keeps V2 small at full scale and 400 MHz
   * - input units with 2R, A = 0.15
     - THD at fast_cold and linear VO at 400 MHz full scale
   * - segmented DAC with null pairs
     - constant VO current at every code, no common-mode step
   * - code receiver in the vdd domain, starved drivers
     - 1.2 V logic steers hv switches, and the switches overlap
   * - hv PMOS loads with a CMFB on each node
     - supply rejection, with load gates referenced to vdd
   * - rppd degeneration
     - TC of 170 ppm/K against 3100 ppm/K for rsil
   * - VO clamp
     - bounds VO and VCE on overload
   * - emitter followers with hv NMOS cascodes
     - every npn13G2 VCE below 1.5 V

# jinboostbiquad

A programmable-boost continuous-time equalizer for the receive path of a
1.25 Gb/s optical-link transceiver on IHP SG13G2. It is a fully balanced
g_m-C boost biquad with current injection: f0 = 400 MHz, Q = 1, and a boost
of 0 to 12.7 dB at f0 in eight codes, with the phase at f0 left unchanged.
It runs from 2.5 V (2.25 to 2.75 V) over -20 to 85 C, beside the SerDes logic.

    H(s) = (A w0^2 - K s^2) / (s^2 + s w0 + w0^2),   w0 = gm / C
    boost = 20 log10(1 + K/A),   K/A = 3.3 code / 7,   A = 0.09

## Block diagram

    inp/inn --+--> OTA11 --> V1 --> OTA22 --> V2 --> OTA34 --> VO --> buffer --> outp/outn
              |     ^       C1,CMFB  ^         C2,CMFB  ^ ^          clamp
              |     +------- VO -----+--------- VO -----+ |
              +--> code_in -> ota_boost (-K vin into VO, null pairs) -+
    bias: itune -> every gm unit and load;  iref -> vcm (VBE + 0.6 V), buffer, code receiver

Every gm is a count of one replica unit (an npn13G2 pair with rppd
degeneration, R = 0.91 kOhm), so every ratio tracks
process, temperature and itune. The cells are in `cells/`, one subcircuit a
file, the layout script of the drawn core is `layout/ota34_core.py`, and
the datasheet is `doc/datasheet.rst`.

## Results

The figures below are from one `signoff run signoff/boost_biquad.toml` on the
schematic (the drawn core is not yet in the biquad's netlist), each the worst
of the five corners (tt, slow_cold, slow_hot, fast_cold, fast_hot) with the
corner that gives it. The supply rejection is the worst of 20 fixed-seed
mismatch samples at tt.

| figure | worst | corner | limit |
|---|---|---|---|
| pole frequency error after trim | 0.18 % | fast_hot | at most 5 % |
| trimmed itune | 24 to 112 uA | fast_cold, slow_hot | 20 to 200 uA |
| top-code boost | 12.41 dB | slow_hot | at least 12 dB |
| smallest boost step | 1.00 dB | slow_hot | at least 0.01 dB |
| largest boost error, eight codes | 0.02 dB at tt, 0.26 dB | slow_hot | 1 dB at tt, 1.5 dB |
| phase spread at 400 MHz, code 7 against 0 | 6.6 deg | slow_cold | at most 10 deg |
| THD, 200 mVppd at 50 MHz, code 7 | -46.8 dBc | fast_cold | at most -36 dBc |
| supply rejection at 100 MHz, worst code | 59.5 dB | tt, sample 11 | at least 35 dB |
| supply power, code 7 | 8.94 mW | tt | at most 25 mW |
| least CMFB phase margin | 75.4 deg | fast_cold | at least 50 deg |
| output noise, 10 MHz to 1 GHz (estimate from .noise) | 411 uV rms | slow_hot | 1500 (stretch) |
| VO common-mode step on a code change | 58 mV | fast_cold | at most 100 mV |
| 400 MHz gain after a 1 Vppd burst | 0.55 dB | fast_cold | at most 1 dB |
| common-mode settling after power-up, four orders | 98 ns | slow_hot | at most 2000 ns |
| smallest tail VDS at the trim | 0.30 V | slow_hot | at least 0.2 V |
| largest VCE, bias scenarios | 1.65 V (missed) | fast_cold | at most 1.5 V |

The drawn core `ota34_core` passes `signoff run signoff/ota34_core.toml` on
its extraction: no DRC violation, LVS match, 9163 um2, and a VO common-mode
phase margin of 62 deg or more at every corner. What is not met or not built
yet is listed, with its reason, in `signoff/pending`, which CI prints.
`.ci/run` on a clean clone took 1831 s on 8 cores.

## Tools

The project needs `signoff`, the sign-off command installed on the chip
machines, together with ngspice 45 and the IHP SG13G2 kit under `$PDK_ROOT`.
Only a last line of `SIGNOFF PASS` from `signoff run` is signed off. Python 3
with numpy, scipy and pytest runs the measurements and their tests.

## Use

The main bench at typical, the tests, the drawn core and the block benches:

    make sim BENCH=ac CORNER=tt
    make test
    make layout
    make blocks

`make signoff` runs every configuration in `signoff/` as CI does, and
`.ci/run` installs what it needs and runs both.

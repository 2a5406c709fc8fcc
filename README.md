# jinboostbiquad

A programmable-boost continuous-time equalizer for the receive path of a
1.25 Gb/s optical-link transceiver on IHP SG13G2. It is a fully balanced
g_m-C boost biquad with current injection: f0 = 400 MHz, Q = 1, and a boost
of 0 to 12.7 dB at f0 in eight codes, with the phase at f0 left unchanged.
It runs from 2.5 V (2.25 to 2.75 V) over -20 to 85 C, beside the SerDes logic.

    H(s) = (A w0^2 - K s^2) / (s^2 + s w0 + w0^2),   w0 = gm / C
    boost = 20 log10(1 + K/A),   K/A = 3.3 code / 7,   A = 0.15

## Block diagram

    inp/inn --+--> OTA11 --> V1 --> OTA22 --> V2 --> OTA34 --> VO --> buffer --> outp/outn
              |     ^       C1,CMFB  ^         C2,CMFB  ^ ^          clamp
              |     +------- VO -----+--------- VO -----+ |
              +--> code_in -> ota_boost (-K vin into VO, null pairs) -+
    bias: itune -> every gm unit and load;  iref -> VCM band gap, buffer, code receiver

Every gm is a count of one replica unit (an npn13G2 pair with rppd
degeneration, R = 2 re at the nominal tune current), so every ratio tracks
process, temperature and itune. The cells are in `cells/`, one subcircuit a
file, and the datasheet is `doc/datasheet.rst`.

## Results

The figures below are from schematic simulations (no layout is drawn yet),
each from a `signoff sim` run of the named bench at the tt corner. At the
other four corners the operating point still fails at some codes and trim
steps, so those rows are open; the supply rejection over mismatch and the
largest VCE have no finished run yet.

| figure | value | limit | run |
|---|---|---|---|
| pole frequency error after trim | 0.02 % | 5 % | `ac`, tt, schematic |
| trimmed itune | 49.8 uA | 20 to 200 uA | `ac`, tt, schematic |
| top-code boost | 12.71 dB | at least 12 dB | `ac`, tt, schematic |
| smallest boost step | 1.02 dB | at least 0.01 dB | `ac`, tt, schematic |
| largest boost error, eight codes | 0.11 dB | at most 1 dB | `ac`, tt, schematic |
| phase spread at 400 MHz, code 7 against 0 | 3.8 deg | at most 10 deg | `ac`, tt, schematic |
| THD, 200 mVppd at 50 MHz, code 7 | -51.3 dBc | at most -36 dBc | `thd`, tt, schematic |
| supply power, code 7 | 10.1 mW | at most 25 mW | `power`, tt, schematic |
| least CMFB phase margin | 75.3 deg | at least 50 deg | `cmfb`, tt, schematic |
| output noise, 10 MHz to 1 GHz (estimate from .noise) | 387 uV rms | at most 1500 (stretch) | `noise`, tt, schematic |
| VO common-mode step on a code change | 23 mV | at most 100 mV | `code_step`, tt, schematic |
| 400 MHz gain after a 1 Vppd burst | 0.17 dB | at most 1 dB | `overload`, tt, schematic |
| common-mode settling after power-up, four orders | 351 ns | at most 2000 ns | `startup`, tt, schematic |

What is not met or not built yet is listed, with its reason, in
`signoff/pending`, which CI prints.

## Tools

The project needs `signoff`, the sign-off command installed on the chip
machines, together with ngspice 45 and the IHP SG13G2 kit under `$PDK_ROOT`.
Only a last line of `SIGNOFF PASS` from `signoff run` is signed off. Python 3
with numpy, scipy and pytest runs the measurements and their tests.

## Use

The main bench at typical, and the tests:

    make sim BENCH=ac CORNER=tt
    make test

`make signoff` runs every configuration in `signoff/` as CI does, and
`.ci/run` installs what it needs and runs both.

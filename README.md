# jinboostbiquad

A programmable-boost continuous-time equalizer for the receive path of a
1.25 Gb/s optical-link transceiver on IHP SG13G2. It is a fully balanced
g_m-C boost biquad with current injection: f0 = 400 MHz (the -90 degree
frequency at code 0, where H(s) holds; datasheet section 1), Q = 1, and a
boost of 0 to 12.7 dB at f0 in eight codes, with the phase at f0 left
unchanged.
It runs from 2.5 V (2.25 to 2.75 V) over -20 to 85 C, beside the SerDes logic.

    H(s) = (A w0^2 - K s^2) / (s^2 + s w0 + w0^2),   w0 = gm / C
    boost = 20 log10(1 + K/A),   K/A = 3.3 code / 7,   A = 0.09

## Block diagram

    inp/inn --+--> OTA11 --> V1 --> OTA22 --> V2 --> OTA34 --> VO --> buffer --> outp/outn
              |     ^       C1,CMFB  ^         C2,CMFB  ^ ^          clamp
              |     +------- VO -----+--------- VO -----+ |
              +--> code_in -> ota_boost (-K vin into VO, null pairs) -+
    offset loop: outp - outn -> integrator -> trim current into V1 (low corner 2.6 to 8.4 kHz)
    bias: itune -> every gm unit and load;  iref -> vcm (VBE + 0.6 V), buffer, code receiver

The automatic tuning of the architecture's section 13 is under
construction. Its logic, `rtl/tune_fll.sv`, is built, with a self-checking
Icarus testbench, a reset test and a routed flow script (benches `fll_tb`
and `fll_flow`). The master oscillator, the prescaler and the tune DAC are
not built yet, so the itune pin is the product's only tuning mode
(`signoff/pending`).

Every gm is a count of one replica unit (an npn13G2 pair with rppd
degeneration, R = 0.91 kOhm), so every ratio tracks
process, temperature and itune. The cells are in `cells/`, one subcircuit a
file, the layout script of the drawn core is `layout/ota34_core.py`, and
the datasheet is `doc/datasheet.rst`.

## Results

The figures below are from the clean-clone run of `.ci/run` on commit
4185561 (`signoff run signoff/boost_biquad.toml`), on the schematic with the
drawn core `ota34_core` extracted, each the worst of the five corners with the
corner that gives it. The supply rejection and the output offset are the
worst of 20 fixed-seed mismatch samples at tt. Section 4 of the datasheet gives
least, tt and greatest of every figure (`doc/characteristics.rst`, written from that run
by `doc/tables.py`).

| figure | worst | corner | limit |
|---|---|---|---|
| -90 degree frequency at code 0, error after trim | 0.46 % | slow_cold | at most 5 % |
| top-code boost | 12.31 dB | slow_hot | at least 12 dB |
| smallest boost step | 1.00 dB | slow_hot | at least 0.01 dB |
| largest boost error, eight codes | 0.36 dB (0.11 dB at tt) | slow_hot | 1 dB at tt, 1.5 dB |
| phase spread at 400 MHz, code 7 against 0 | 6.4 deg | slow_cold | at most 10 deg |
| THD, 200 mVppd at 50 MHz, code 7 | -49.2 dBc | fast_cold | at most -36 dBc |
| supply rejection at 100 MHz, worst code | 61.2 dB | tt, sample 11 | at least 35 dB |
| differential output offset, code 7 | 0.26 mV (0.16 mV rms) | tt, sample 15 | at most 1 mV |
| supply power, code 7 | 9.93 mW | tt | at most 25 mW |
| least CMFB phase margin | 62.2 deg | fast_cold | at least 50 deg |
| common-mode settling after power-up | 744 ns | slow_cold | at most 2000 ns |
| model against transistors, boost over eight codes | 0.007 dB | tt | at most 1 dB |
| output noise, 10 MHz to 1 GHz (stretch, estimate from .noise) | 402 uV rms | fast_hot | at most 1500 uV rms |
| eye opening on the model (stretch) | 94.2 % | fast_cold | at least 60 % |
| largest VCE, stress scenarios | 2.22 V (missed) | fast_cold, late_bias | at most 1.5 V |

Input-referred through the gain at 1 MHz (-21.3 dB at tt) the output offset
is 1.8 mV rms and 3.1 mV worst. In the same run `boost_biquad` ended SIGNOFF
OPEN (22 of 23 rows, `vce_max` missed; 3 of 3 planted faults caught) and
`ota34_core` SIGNOFF PASS, with no DRC violation in the drawn core and its
LVS matched (9163 um2). What is not met is listed, with its reason, in
`signoff/pending`, which CI prints. The run took 2733 s (45.6 minutes) on
8 cores with nothing else running, above the 30 minutes that CI aims at.

## Tools

The project needs `signoff`, the sign-off command installed on the chip
machines, together with ngspice 45 and the IHP SG13G2 kit under `$PDK_ROOT`.
The tuning logic in `rtl/` needs Icarus Verilog, Yosys and OpenROAD with its
stock flow under `$FLOW_HOME` (default `/opt/orfs/flow`).
Only a last line of `SIGNOFF PASS` from `signoff run` is signed off. Python 3
with numpy, scipy and pytest runs the measurements, the model and their tests, and
matplotlib draws the datasheet plots. `make venv` installs them from
`requirements.txt` into a virtual environment under `build/`, which every
target and `.ci/run` use; the system's Python is not changed.

## Use

The main bench at typical, the tests, the drawn core and the block benches:

    make sim BENCH=ac CORNER=tt
    make test
    make layout
    make blocks
    make plots

Records too long for CI, each for one corner (datasheet section 8):

    make f0_temp CORNER=tt
    make thd_sweep CORNER=fast_cold
    make eye_codes CORNER=tt

`make signoff` runs every configuration in `signoff/` as CI does, and
`.ci/run` installs what it needs and runs both.

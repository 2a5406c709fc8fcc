# ----------------------------------------------------------------------------
# test_model.py  Tests of the biquad model, its block reading and its eye
# ----------------------------------------------------------------------------

import math
import sys
from pathlib import Path

import numpy as np
import pytest

REPO  = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"
sys.path.insert(0, str(REPO / "model"))

import biquad   # noqa: E402
import blocks   # noqa: E402
import decks    # noqa: E402
import eye      # noqa: E402
import spice    # noqa: E402

GM      = 2.7e-3        # S per side, four unit pairs
C       = 1.0e-12       # F per side
A       = 0.15
KA_LSB  = 3.3 / 7


# ----------------------------------------------------------------------------
# Helpers
# ----------------------------------------------------------------------------
def ideal(a=A, ka_lsb=KA_LSB, damping=GM / 2):
    """Elements of the ideal biquad: no parasitics, Q = 1 with damping gm/2."""
    zero = (0.0, 0.0)
    lsb = ka_lsb * a * GM
    return {
        "y1": (0.0, C), "y2": (0.0, C), "yo": (GM, 1e-19),
        "gm11a": (a * GM, 0.0), "gm11b": (GM, 0.0),
        "gm22a": (GM / 2, 0.0), "gm22b": (damping, 0.0), "gm34": (2 * GM, 0.0),
        "ys11b": zero, "ys22a": zero, "ys22b": zero, "ys34": zero,
        "yr11b": zero, "yr22a": zero, "yr22b": zero, "yr34": zero,
        "dac_leak": zero, "dac_bit0": (lsb, 0.0), "dac_bit1": (2 * lsb, 0.0),
        "dac_bit2": (4 * lsb, 0.0), "buffer": (1.0, 1e15),
    }


F0 = GM / (2 * math.pi * C)


def target_db(code, ka_lsb=KA_LSB):
    return 20 * math.log10(abs(1 + ka_lsb * code))


# ----------------------------------------------------------------------------
# Ideal biquad
# ----------------------------------------------------------------------------
def test_ideal_pole_frequency_and_phase():
    model = biquad.Biquad(ideal())
    f0 = model.f0_hz()
    assert f0 == pytest.approx(F0, rel=1e-6)
    for code in biquad.CODES:
        phase = np.angle(model.response(f0, code)[0] / model.response(1e3, code)[0], deg=True)
        assert phase == pytest.approx(-90, abs=1e-3)


@pytest.mark.parametrize("code", biquad.CODES)
def test_ideal_boost_is_one_plus_ka(code):
    model = biquad.Biquad(ideal())
    assert model.boost_db(code, F0) == pytest.approx(target_db(code), abs=2e-3)
    assert model.ka(code, F0) == pytest.approx(KA_LSB * code, rel=1e-5, abs=1e-9)


def test_ideal_pole_pair_and_dc_gain():
    model = biquad.Biquad(ideal())
    natural, quality = model.pole_pair()
    assert natural == pytest.approx(F0, rel=1e-6)
    assert quality == pytest.approx(1.0, rel=1e-6)
    assert abs(model.response(1e3, 5)[0]) == pytest.approx(A, rel=1e-6)
    assert model.natural_hz() == pytest.approx(F0, rel=1e-6)


def test_split_pair_gives_q_below_half():
    model = biquad.Biquad(ideal(damping=2 * GM))
    natural, quality = model.pole_pair()
    assert natural == pytest.approx(F0, rel=1e-6)
    assert quality == pytest.approx(0.25, rel=1e-6)


def test_halved_damping_doubles_q():
    model = biquad.Biquad(ideal(damping=GM / 4))
    assert model.pole_pair()[1] == pytest.approx(2.0, rel=1e-6)
    assert model.boost_db(0, F0) == pytest.approx(20 * math.log10(2.0), abs=2e-3)


def test_doubled_input_group_halves_ka():
    elements = ideal()
    elements["gm11a"] = (2 * A * GM, 0.0)
    model = biquad.Biquad(elements)
    assert model.ka(7, F0) == pytest.approx(7 * KA_LSB / 2, rel=1e-5)
    assert model.boost_db(7, F0) == pytest.approx(target_db(7, KA_LSB / 2), abs=2e-3)


def test_swapped_dac_sign_cuts():
    model = biquad.Biquad(ideal(ka_lsb=-KA_LSB))
    assert model.boost_db(1, F0) == pytest.approx(target_db(1, -KA_LSB), abs=2e-3)
    assert model.boost_db(1, F0) < 0


def test_state_space_matches_response():
    elements = ideal()
    elements["yo"] = (GM, 0.25e-12)
    elements["buffer"] = (0.97, 6e9)
    elements["dac_leak"] = (0.0, -13e-15)
    model = biquad.Biquad(elements)
    a, b, c, d = model.state_space(7)
    frequency = np.array([1e6, 1e8, 4e8, 1.5e9])
    direct = model.response(frequency, 7)
    for f, value in zip(frequency, direct):
        s = 2j * math.pi * f
        state = (c @ np.linalg.solve(s * np.eye(a.shape[0]) - a, b) + d)[0, 0]
        assert state == pytest.approx(value, rel=1e-9)


def test_vo_pole_from_node():
    elements = ideal()
    elements["yo"] = (GM, 0.3e-12)
    elements["ys11b"] = (0.0, 0.01e-12)
    model = biquad.Biquad(elements)
    assert model.vo_pole_hz() == pytest.approx(GM / (2 * math.pi * 0.31e-12), rel=1e-9)


def test_real_pole_near_a_light_vo_node():
    elements = ideal()
    elements["yo"] = (GM, 0.01e-12)
    model = biquad.Biquad(elements)
    assert model.real_pole_hz() == pytest.approx(GM / (2 * math.pi * 0.01e-12), rel=0.02)


def test_real_pole_and_pair_give_the_determinant():
    elements = ideal()
    elements["yo"] = (GM, 0.3e-12)
    model = biquad.Biquad(elements)
    natural, _ = model.pole_pair()
    product = model.real_pole_hz() * natural ** 2 * (2 * math.pi) ** 3
    assert product == pytest.approx(np.linalg.det(model.conductance) / np.linalg.det(model.capacitance),
                                    rel=1e-9)
    assert model.real_pole_hz() > natural


def test_noise_of_a_single_node():
    """A flat current at V1 of the ideal loop reaches the output as the
    closed transimpedance; the open density carries it as i / (s C)."""
    model = biquad.Biquad(ideal())
    frequency = np.array([1e7, 1e8, 1e9])
    current = 1e-12
    open_v1 = current / np.abs(2j * math.pi * frequency * C)
    zero = np.zeros(3)
    densities = {"v1": open_v1, "v2": zero, "vo": zero, "out": zero}
    expected = current * np.abs(model.transimpedance(frequency, "v1"))
    assert model.output_noise(frequency, densities) == pytest.approx(expected, rel=1e-9)


# ----------------------------------------------------------------------------
# Picking the worst
# ----------------------------------------------------------------------------
def test_max_error_either_order():
    transistor = {0: 0.0, 1: 3.0, 2: 6.0}
    assert biquad.max_error({0: 0.1, 1: 3.5, 2: 6.0}, transistor) == (pytest.approx(0.5), 1)
    assert biquad.max_error({0: 0.5, 1: 3.1, 2: 6.0}, transistor) == (pytest.approx(0.5), 0)
    assert biquad.max_error({0: -0.7, 1: 3.0, 2: 6.2}, transistor) == (pytest.approx(0.7), 0)
    assert biquad.max_error({0: 0.0, 1: 3.0, 2: 5.3}, transistor) == (pytest.approx(0.7), 2)


def test_max_error_needs_the_same_codes():
    with pytest.raises(biquad.ModelError):
        biquad.max_error({0: 1.0}, {0: 1.0, 1: 2.0})


def test_best_code_either_order():
    assert eye.best_code({0: 40.0, 3: 90.0, 7: 70.0}) == 3
    assert eye.best_code({0: 90.0, 3: 40.0, 7: 70.0}) == 0
    assert eye.best_code({0: 40.0, 3: 70.0, 7: 90.0}) == 7
    with pytest.raises(eye.EyeError):
        eye.best_code({})


@pytest.mark.parametrize("leak, best", [((0.5, 0.1, 0.3, 0.4), 1), ((0.4, 0.3, 0.1, 0.5), 2)])
def test_best_sampling_phase_either_order(leak, best):
    samples = 4
    bits = eye.prbs7(6 * eye.PERIOD + eye.MAX_DELAY_BITS)
    level = 2.0 * bits - 1
    previous = np.concatenate([[0.0], level[:-1]])
    wave = (level[:, None] + np.array(leak)[None, :] * previous[:, None]).ravel()

    percent, delay = eye.opening(wave, bits, samples=samples)
    assert delay == best

    first = eye.SETTLE_PERIODS * eye.PERIOD
    count = bits.size - first - eye.MAX_DELAY_BITS
    sampled = wave[first * samples + best::samples][:count]
    chosen = bits[first:first + count]
    expected = ((sampled[chosen == 1].min() - sampled[chosen == 0].max())
                / (sampled[chosen == 1].mean() - sampled[chosen == 0].mean()))
    assert percent == pytest.approx(100 * expected, rel=1e-12)
    assert percent == pytest.approx(100 * (1 - leak[best]) / 1, rel=0.02)


# ----------------------------------------------------------------------------
# Eye
# ----------------------------------------------------------------------------
def flat(gain=1.0):
    return np.zeros((0, 0)), np.zeros((0, 1)), np.zeros((1, 0)), np.array([[gain]])


def test_flat_response_without_channel_is_wide_open():
    bits = eye.prbs7(6 * eye.PERIOD + eye.MAX_DELAY_BITS)
    percent, _ = eye.opening(eye.waveform(flat(0.3), bits), bits)
    assert percent == pytest.approx(100.0, abs=1e-9)


def test_prbs7_period_and_balance():
    bits = eye.prbs7(3 * eye.PERIOD)
    assert np.array_equal(bits[:eye.PERIOD], bits[eye.PERIOD:2 * eye.PERIOD])
    assert bits[:eye.PERIOD].sum() == 64
    assert all(np.any(bits[:eye.PERIOD] != bits[period:period + eye.PERIOD])
               for period in range(1, eye.PERIOD))


def test_channel_loss_at_nyquist():
    assert eye.channel_loss_db(625e6) == pytest.approx(10.0, abs=0.01)
    a, b, c, d = eye.channel()
    s = 2j * math.pi * 625e6
    gain = (c @ np.linalg.solve(s * np.eye(2) - a, b) + d)[0, 0]
    assert 20 * math.log10(abs(gain)) == pytest.approx(-eye.channel_loss_db(625e6), abs=1e-9)


def test_channel_waveform_against_step_responses():
    """Each bit edge adds the two-pole step response 1 - exp(-wt)(1 + wt)."""
    bits = eye.prbs7(40)
    samples = 16
    wave = eye.waveform(eye.channel(), bits, samples=samples)
    w = 2 * math.pi * eye.CHANNEL_POLE_HZ
    step = 1 / (eye.BIT_RATE * samples)
    level = 2.0 * bits - 1
    edges = np.diff(np.concatenate([[0.0], level]))
    time = np.arange(wave.size) * step
    expected = np.zeros(wave.size)
    for index, edge in enumerate(edges):
        t = time - index / eye.BIT_RATE
        rising = np.where(t > 0, 1 - np.exp(-w * t) * (1 + w * t), 0.0)
        expected += edge * rising
    assert wave == pytest.approx(expected, abs=1e-9)


def test_closed_eye_is_negative():
    bits = eye.prbs7(6 * eye.PERIOD + eye.MAX_DELAY_BITS)
    percent, _ = eye.opening(eye.waveform(eye.series(eye.channel(40e6), flat()), bits), bits)
    assert percent < 0


def test_eye_rejects_bad_input():
    bits = eye.prbs7(6 * eye.PERIOD + eye.MAX_DELAY_BITS)
    wave = eye.waveform(flat(), bits)
    with pytest.raises(eye.EyeError):
        eye.opening(wave[:-1], bits)
    broken = wave.copy()
    broken[1000] = np.nan
    with pytest.raises(eye.EyeError):
        eye.opening(broken, bits)
    assert eye.opening(-wave, bits)[0] < 0
    with pytest.raises(eye.EyeError):
        eye.prbs7(10, seed=0)


# ----------------------------------------------------------------------------
# Block runs, synthetic
# ----------------------------------------------------------------------------
FREQUENCY = np.geomspace(1e6, 2e9, 134)


def synthetic_parameters():
    """Per-side block parameters with lags, leads and bridges of their own."""
    s = 2j * math.pi * FREQUENCY
    return {
        "y1": 14e-6 + s * 0.95e-12, "y2": 13e-6 + s * 0.06e-12, "yo": 2.75e-3 + s * 0.28e-12,
        "gm11a": 237e-6 * (1 - s * 7e-12), "gm11b": 2.71e-3 * (1 - s * 4e-12),
        "gm22a": 1.36e-3 * (1 - s * 4e-12), "gm22b": 1.87e-3 * (1 - s * 5e-12),
        "gm34": 5.43e-3 * (1 - s * 2e-12),
        "ys11b": 3.3e-6 + s * 12.5e-15, "ys22a": 1.7e-6 + s * 6.3e-15,
        "ys22b": 2.3e-6 + s * 12.1e-15, "ys34": 6.7e-6 + s * 0.9e-12,
        "yr11b": s * 7.5e-15, "yr22a": -s * 3.7e-15, "yr22b": s * 7.5e-15, "yr34": -s * 5.1e-15,
        "buffer": 0.9967 / (1 + s / (2 * math.pi * 5.9e9)),
        "gmk": {code: 146e-6 * code * (1 + s * 1e-12) - s * 13e-15 * (7 - code) / 7
                for code in blocks.CODES},
    }


def synthetic_tables(parameters):
    """What blocks.sp would write for the loops-open biquad of the parameters."""
    p = parameters
    tables = {}
    for code in blocks.CODES:
        tables[code] = {}
        for run in (blocks.RUNS if code == 0 else blocks.CODE_RUNS):
            active = blocks.RUNS[run]

            def level(parameter, value):
                return np.full(FREQUENCY.size, value if parameter in active else 0, dtype=complex)

            vin = level("drive_in", 0.49)
            test = {"vo_ota11": level("drive11", 0.5), "v1_ota22": level("drive22a", 0.5),
                    "vo_ota22": level("drive22b", 0.5), "v2_ota34": level("drive34", 0.5)}
            v1 = (p["gm11a"] * vin - p["gm11b"] * test["vo_ota11"] + level("inject1", 1)) / p["y1"]
            v2 = (p["gm22a"] * test["v1_ota22"] - p["gm22b"] * test["vo_ota22"]
                  + level("inject2", 1)) / p["y2"]
            vo = (p["gm34"] * test["v2_ota34"] - p["gmk"][code] * vin + level("injecto", 1)) / p["yo"]
            current = {"vo_ota11": p["ys11b"] * test["vo_ota11"] - p["yr11b"] * v1,
                       "v1_ota22": p["ys22a"] * test["v1_ota22"] - p["yr22a"] * v2,
                       "vo_ota22": p["ys22b"] * test["vo_ota22"] - p["yr22b"] * v2,
                       "v2_ota34": p["ys34"] * test["v2_ota34"] - p["yr34"] * vo}
            sides = {"in": vin, "v1": v1, "v2": v2, "vo": vo, "out": p["buffer"] * vo}

            table = {"frequency": FREQUENCY}
            for node, name in blocks.NODES.items():
                table[f"v({name}p)"], table[f"v({name}n)"] = sides[node], -sides[node]
            for group, (net, source) in blocks.OPENED.items():
                table[f"v(xdut.{net}p)"], table[f"v(xdut.{net}n)"] = test[group], -test[group]
                table[f"i({source}p)"], table[f"i({source}n)"] = -current[group], current[group]
            tables[code][run] = table
    return tables


def test_measure_recovers_the_parameters():
    parameters = synthetic_parameters()
    measured = blocks.measure(synthetic_tables(parameters))
    for name, value in parameters.items():
        if name == "gmk":
            for code in blocks.CODES:
                assert measured["gmk"][code] == pytest.approx(value[code], rel=1e-9)
        else:
            assert measured[name] == pytest.approx(value, rel=1e-9), name


def test_elements_are_g_and_c():
    parameters = synthetic_parameters()
    elements = blocks.elements(blocks.measure(synthetic_tables(parameters)))
    assert elements["y1"] == pytest.approx((14e-6, 0.95e-12), rel=1e-6)
    assert elements["gm34"] == pytest.approx((5.43e-3, -5.43e-3 * 2e-12), rel=1e-6)
    assert elements["yr22a"][1] == pytest.approx(-3.7e-15, rel=1e-6)
    assert elements["dac_leak"][1] == pytest.approx(-13e-15, rel=1e-6)
    assert elements["dac_bit2"] == pytest.approx((4 * 146e-6, 4 * 146e-6 * 1e-12 + 4 * 13e-15 / 7), rel=1e-6)
    gain, pole = elements["buffer"]
    assert gain == pytest.approx(0.9967, rel=1e-4)
    assert pole == pytest.approx(5.9e9, rel=1e-3)


def test_swapped_test_source_is_seen():
    parameters = synthetic_parameters()
    tables = synthetic_tables(parameters)
    for table in tables[0].values():
        table["v(xdut.a34p)"], table["v(xdut.a34n)"] = table["v(xdut.a34n)"], table["v(xdut.a34p)"]
    measured = blocks.measure(tables)
    assert measured["gm34"][0].real == pytest.approx(-parameters["gm34"][0].real, rel=1e-9)


def test_garbled_block_results_raise():
    tables = synthetic_tables(synthetic_parameters())
    tables[0]["nodes"]["v(xdut.v2p)"] = tables[0]["nodes"]["v(xdut.v2p)"] * np.nan
    with pytest.raises(spice.BenchError), np.errstate(invalid="ignore"):
        blocks.measure(tables)

    tables = synthetic_tables(synthetic_parameters())
    tables[4]["forward"]["frequency"] = tables[4]["forward"]["frequency"] * 1.01
    with pytest.raises(spice.BenchError):
        blocks.measure(tables)

    tables = synthetic_tables(synthetic_parameters())
    del tables[7]["forward"]["v(xdut.vop)"]
    with pytest.raises(KeyError):
        blocks.measure(tables)


def test_buffer_without_lag_raises():
    parameters = synthetic_parameters()
    parameters["buffer"] = np.full(FREQUENCY.size, 0.99 + 0j)
    with pytest.raises(spice.BenchError):
        blocks.elements(blocks.measure(synthetic_tables(parameters)))


def test_model_missing_or_garbled_element_raises():
    elements = ideal()
    del elements["gm34"]
    with pytest.raises(biquad.ModelError):
        biquad.Biquad(elements)
    elements = ideal()
    elements["yr34"] = (float("nan"), 0.0)
    with pytest.raises(biquad.ModelError):
        biquad.Biquad(elements)
    elements = ideal()
    elements["gm22a"] = ("1.3m", 0.0)
    with pytest.raises(biquad.ModelError):
        biquad.Biquad(elements)
    elements = ideal()
    elements["buffer"] = (1.0,)
    with pytest.raises(biquad.ModelError):
        biquad.Biquad(elements)


# ----------------------------------------------------------------------------
# Result files
# ----------------------------------------------------------------------------
def test_read_table_of_a_case():
    table = spice.read_table(CASES / "model_table.txt", ["v(a)", "i(vx)"])
    assert table["frequency"] == pytest.approx([1e6, 1e9])
    assert table["v(a)"] == pytest.approx([1 - 2j, 0.5 + 0.25j])
    assert table["i(vx)"] == pytest.approx([-1e-3 + 0j, 2e-3 - 1e-3j])


@pytest.mark.parametrize("case", ["model_table_garbled.txt", "model_table_nan.txt",
                                  "model_table_short.txt"])
def test_bad_tables_raise(case):
    with pytest.raises(spice.BenchError):
        spice.read_table(CASES / case, ["v(a)", "i(vx)"])


def test_missing_table_raises(tmp_path):
    with pytest.raises(spice.BenchError):
        spice.read_table(tmp_path / "absent.txt", ["v(a)"])
    with pytest.raises(spice.BenchError):
        blocks.read_runs(tmp_path)


def test_table_without_a_column_raises():
    with pytest.raises(spice.BenchError):
        spice.read_table(CASES / "model_table.txt", ["v(b)"])


def test_read_spectrum(tmp_path):
    path = tmp_path / "noise.txt"
    path.write_text(" 1.0e+07  4.0e-09\n 1.0e+08  3.0e-09\n")
    frequency, density = spice.read_spectrum(path)
    assert frequency == pytest.approx([1e7, 1e8])
    assert density == pytest.approx([4e-9, 3e-9])
    path.write_text(" 1.0e+07  4.0e-09\n 1.0e+08  -3.0e-09\n")
    with pytest.raises(spice.BenchError):
        spice.read_spectrum(path)
    with pytest.raises(spice.BenchError):
        spice.read_spectrum(tmp_path / "absent.txt")


def test_figures_of_a_log():
    log = "Circuit: x\nitune_trim = 4.6e-05\nf0 = 3.99e+08\nboost = 1.5\n"
    assert spice.figures(log, ["itune_trim", "f0"]) == {"itune_trim": 4.6e-05, "f0": 3.99e8}


@pytest.mark.parametrize("log", ["f0 = nan\n", "f0 = 3.9x8\n", "itune = 1\n",
                                 "f0 = 1\nf0 = 2\n", "f0 = inf\n"])
def test_bad_figures_raise(log):
    with pytest.raises(spice.BenchError):
        spice.figures(log, ["f0"])


def test_failed_measure_fails_the_run():
    assert spice.FAILURES.search("meas ac gain_f0 find vdb(h) at=4e8 failed!")
    assert spice.FAILURES.search("Error: no such vector gain_f0")
    assert spice.FAILURES.search("trim: no -90 degree crossing at itune 2e-05")
    assert not spice.FAILURES.search("Note: Starting dynamic gmin stepping\nerror_count = 0\n")


# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------
PORTS = """
.subckt ota11 inp inn vop von v1p v1n ctl vtn vpb vdd vss
.ends ota11
.subckt ota22 v1p v1n vop von v2p v2n ctl vtn vpb vdd vss
.ends ota22
.subckt ota34_core v2p v2n vop von sp sn vcm vcas vtn vpb vdd vss
.ends ota34_core
"""


def test_open_core_moves_the_inputs():
    text = decks.open_core((REPO / "cells" / "biquad.sp").read_text(), [PORTS])
    lines = {line.split()[0]: line.split() for line in text.splitlines()}
    assert lines["xo11"][1:7] == ["inp", "inn", "o11p", "o11n", "v1p", "v1n"]
    assert lines["xo22"][1:7] == ["a22p", "a22n", "o22p", "o22n", "v2p", "v2n"]
    assert lines["xo34"][1:5] == ["a34p", "a34n", "vop", "von"]
    assert lines["xbst"][3:5] == ["vop", "von"]
    assert lines[".subckt"][-8:] == decks.OPEN_NETS


def test_open_core_needs_each_instance_once():
    biquad_text = (REPO / "cells" / "biquad.sp").read_text()
    with pytest.raises(decks.DeckError):
        decks.open_core(biquad_text.replace("ota22\n", "ota22b\n"), [PORTS])
    doubled = biquad_text.replace(".ends biquad_core",
                                  "xo11b inp inn vop von v1p v1n ctl1 vtn vpb vdd vss ota11\n.ends biquad_core")
    with pytest.raises(decks.DeckError):
        decks.open_core(doubled, [PORTS])
    with pytest.raises(decks.DeckError):
        decks.open_core(biquad_text, [PORTS.replace(" vop von v2p", " vo1 vo2 v2p")])


def test_fill_leaves_no_key():
    text = decks.fill("trim.sp", {"HEADER": "h.spice", "NETLIST": "n.spice", "REPO": "/r"})
    assert "@" not in text and ".include h.spice" in text
    with pytest.raises(decks.DeckError):
        decks.fill("trim.sp", {"HEADER": "h.spice", "REPO": "/r"})


def test_control_lines_cover_every_run():
    lines = blocks.control_lines("/r/benches/powerup.sp")
    for code in blocks.CODES:
        for run in (blocks.RUNS if code == 0 else blocks.CODE_RUNS):
            assert f"wrdata {blocks.table_name(code, run)} " in lines
    assert lines.count(".include /r/benches/powerup.sp") == len(blocks.CODES)
    assert lines.count("noise v(") == len(blocks.NOISE_NODES)

# ----------------------------------------------------------------------------
# test_vce.py  Tests of the npn13G2 VCE bench
# ----------------------------------------------------------------------------

import importlib.util
import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

REPO   = Path(__file__).resolve().parents[1]
SCRIPT = REPO / "benches" / "vce.py"
CASES  = Path(__file__).resolve().parent / "cases"
KIT    = "ihp-sg13g2"

SECTIONS = [("cornerMOSlv.lib", "mos_tt"), ("cornerMOShv.lib", "mos_tt"),
            ("cornerRES.lib", "res_typ"), ("cornerCAP.lib", "cap_typ"),
            ("cornerHBT.lib", "hbt_typ"), ("cornerDIO.lib", "dio_tt")]

spec = importlib.util.spec_from_file_location("vce", SCRIPT)
vce = importlib.util.module_from_spec(spec)
spec.loader.exec_module(vce)


# ----------------------------------------------------------------------------
# Helpers
# ----------------------------------------------------------------------------
@pytest.fixture
def bench(tmp_path):
    """Environment of a tt run with a header built from the kit."""
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    assert os.environ.get("PDK_ROOT"), "PDK_ROOT is not set"
    models = Path(os.environ["PDK_ROOT"]) / KIT / "libs.tech" / "ngspice" / "models"
    assert models.is_dir(), f"kit models not found in {models}"

    header = tmp_path / "header.spi"
    header.write_text("".join(f".lib {models / name} {section}\n" for name, section in SECTIONS))
    environment = dict(os.environ, PDK=KIT,
                       SIGNOFF_NETLIST=str(CASES / "vce_cells.sp"),
                       SIGNOFF_HEADER=str(header), SIGNOFF_DIR=str(tmp_path / "run"),
                       SIGNOFF_CORNER="tt", SIGNOFF_VDD="2.5", SIGNOFF_TEMP="27",
                       SIGNOFF_VDIG="1.2")
    environment.pop("VCE_ITUNE_UA", None)
    return environment


def run(environment, top, *options):
    return subprocess.run([sys.executable, str(SCRIPT), "--top", str(top), *options],
                          cwd=REPO, env=environment, capture_output=True, text=True)


def figures(result):
    assert result.returncode == 0, result.stdout + result.stderr
    pairs = [line.split(" = ") for line in result.stdout.splitlines() if "=" in line]
    return {name: float(value) for name, value in pairs}


def worst_line(result):
    lines = [line for line in result.stdout.splitlines() if line.startswith("worst")]
    assert len(lines) == 1 and "=" not in lines[0]
    return lines[0]


def table(run_dir):
    lines = (run_dir / "vce_table.txt").read_text().splitlines()[1:]
    names = lines[0].split()[3:]
    rows = {}
    for line in lines[1:]:
        device, _, _, *values = line.split()
        rows[device] = dict(zip(names, map(float, values)))
    return rows


def fails(result, message):
    assert result.returncode != 0
    assert message in result.stderr, result.stderr
    assert "vce_max_v" not in result.stdout


def subckts_of(tmp_path, text, name="cells.sp"):
    path = tmp_path / name
    path.write_text(text)
    return vce.read_subckts([path])


# ----------------------------------------------------------------------------
# Hierarchy
# ----------------------------------------------------------------------------
def test_nested_names():
    subckts, globals_ = vce.read_subckts([CASES / "vce_nested.sp"])
    devices = vce.find_devices(subckts, {"cparasitic", "rppd"}, globals_)
    assert devices == [
        ("xdut.xleaf.xq1", "vdd", "xdut.mid"),
        ("xdut.xmid.x_deep.xq", "outp", "xdut.xmid.x_deep.emit"),
    ]


def test_ground_and_global_nets(tmp_path):
    subckts, globals_ = subckts_of(tmp_path, """
.global vglob
.subckt biquad inp inn outp outn b0 b1 b2 itune iref vdd vss
xa  vdd  vss  cell
.ends
.subckt cell top rail
xq1 top  b  gnd   rail npn13G2
xq2 vglob b  rail rail npn13G2
xq3 top  b  0     rail npn13G2
.ends
""")
    devices = vce.find_devices(subckts, set(), globals_)
    assert devices == [("xdut.xa.xq1", "vdd", "0"),
                       ("xdut.xa.xq2", "vglob", "0"),
                       ("xdut.xa.xq3", "vdd", "0")]


def test_first_definition_wins(tmp_path, capsys):
    first = tmp_path / "first.sp"
    first.write_text(".subckt cell a b\nxq a b b b npn13G2\n.ends\n")
    second = tmp_path / "second.sp"
    second.write_text(".subckt cell a b\nxq b a a a npn13G2\n.ends\n"
                      ".subckt biquad inp inn outp outn b0 b1 b2 itune iref vdd vss\n"
                      "xc inp inn cell\n.ends\n")
    subckts, globals_ = vce.read_subckts([first, second])
    assert vce.find_devices(subckts, set(), globals_) == [("xdut.xc.xq", "inp", "inn")]
    assert "subckt cell" in capsys.readouterr().err


def test_identical_redefinition_is_quiet(tmp_path, capsys):
    cell = ".subckt cell a b\nxq a b b b npn13G2\n.ends\n"
    subckts_of(tmp_path, cell + cell)
    assert capsys.readouterr().err == ""


def test_include_relative_to_file(tmp_path):
    (tmp_path / "sub").mkdir()
    (tmp_path / "sub" / "leaf.sp").write_text(".subckt leaf c e\nxq c c e 0 npn13G2\n.ends\n")
    subckts, globals_ = subckts_of(tmp_path, """
.include sub/leaf.sp
.subckt biquad inp inn outp outn b0 b1 b2 itune iref vdd vss
xl outp outn leaf
.ends
""")
    assert vce.find_devices(subckts, set(), globals_) == [("xdut.xl.xq", "outp", "outn")]


@pytest.mark.parametrize("text, message", [
    ("+ a b\n", "continuation"),
    (".ends\n", ".ends without .subckt"),
    (".subckt a x\n.subckt b y\n.ends\n.ends\n", ".subckt inside"),
    (".subckt a x\n", "has no .ends"),
    ("r1 a b 1k\n", "outside any .subckt"),
    (".subckt\n.ends\n", "without a name"),
    (".subckt a x\nxonly\n.ends\n", "names no subckt"),
    (".include nowhere.sp\n", "not found"),
    ("\0\x8f\x01garbage\n", "not a text file"),
])
def test_garbled_netlist(tmp_path, text, message):
    with pytest.raises(vce.BenchError, match=message):
        subckts_of(tmp_path, text)


def test_undefined_subckt_in_hierarchy(tmp_path):
    subckts, globals_ = vce.read_subckts([CASES / "vce_cells.sp", CASES / "vce_undefined.sp"])
    with pytest.raises(vce.BenchError, match="missing_cell.*neither defined nor a kit device"):
        vce.find_devices(subckts, {"rppd"}, globals_)


def test_recursive_subckt(tmp_path):
    subckts, globals_ = subckts_of(tmp_path, """
.subckt biquad inp inn outp outn b0 b1 b2 itune iref vdd vss
xa inp loop
.ends
.subckt loop a
xb a loop
.ends
""")
    with pytest.raises(vce.BenchError, match="contains itself"):
        vce.find_devices(subckts, set(), globals_)


# ----------------------------------------------------------------------------
# Simulated answers
# ----------------------------------------------------------------------------
def test_known_vce(bench):
    result = run(bench, CASES / "vce_known.sp")
    values = figures(result)
    assert values.pop("vce_devices") == 1
    assert set(values) == {f"vce_{name}_v" for name in
                           ("ramp", "late_bias", "itune_first", "iref_first",
                            "code_step", "hf400", "ramp_1us", "ramp_10us", "max")}
    for name, value in values.items():
        assert value == pytest.approx(0.9, abs=1e-3), name
    assert "xdut.xheld.xq" in worst_line(result)
    for name in ("ramp", "late_bias", "itune_first", "iref_first", "code_step", "hf400",
                 "ramp_1us", "ramp_10us"):
        line = next(line for line in result.stdout.splitlines()
                    if line.startswith(f"scenario {name} "))
        assert "cpu" in line and "=" not in line
    assert (Path(bench["SIGNOFF_DIR"]) / ".spiceinit").is_file()


@pytest.mark.parametrize("case", ["vce_order_ab.sp", "vce_order_ba.sp"])
def test_worst_in_either_order(bench, case):
    result = run(bench, CASES / case, "--scenarios", "ramp,code_step")
    values = figures(result)
    assert values["vce_devices"] == 2
    assert values["vce_max_v"] == pytest.approx(1.1, abs=1e-3)
    assert values["vce_ramp_v"] == pytest.approx(1.1, abs=1e-3)
    assert "xdut.xhigh.xq" in worst_line(result)
    rows = table(Path(bench["SIGNOFF_DIR"]))
    assert rows["xdut.xlow.xq"]["ramp"] == pytest.approx(0.7, abs=1e-3)


def test_bench_stimuli(bench):
    """Switched-off devices across the pins read back every source of the bench."""
    bench.update(SIGNOFF_VDD="2.75", SIGNOFF_VDIG="1.32", VCE_ITUNE_UA="80")
    result = run(bench, CASES / "vce_probes.sp")
    figures(result)
    rows = table(Path(bench["SIGNOFF_DIR"]))

    shunt = 1 / 10e3 + 1 / 100e6
    tune, ref = 80e-6 / shunt, 50e-6 / shunt
    steady = {"xdut.xsupply.xq": 2.75, "xdut.xtune.xq": tune, "xdut.xref.xq": ref,
              "xdut.xcode.xq": 1.32 / 2}
    signal = {"ramp": False, "late_bias": False, "itune_first": False,
              "iref_first": False, "code_step": True, "hf400": True,
              "ramp_1us": False, "ramp_10us": False}

    # both currents are held off for the first 2 us of the late scenarios, and
    # a pin without current sits at ground, so a device from vdd reads 2.75 V
    late = {"late_bias", "itune_first", "iref_first"}
    for scenario, driven in signal.items():
        expected = dict(steady)
        expected["xdut.xdiff.xq"] = 0.1 if driven else 0.0
        expected["xdut.xinput.xq"] = 1.45 + (0.05 if driven else 0.0)
        expected["xdut.xtuneoff.xq"] = 2.75 - (0 if scenario in late else tune)
        expected["xdut.xrefoff.xq"] = 2.75 - (0 if scenario in late else ref)
        for device, value in expected.items():
            assert rows[device][scenario] == pytest.approx(value, abs=1e-3), (device, scenario)


@pytest.mark.parametrize("name, length, step", [("ramp_1us", 1e-6, 1e-9),
                                               ("ramp_10us", 10e-6, 1e-9)])
def test_slow_ramp_timing(name, length, step):
    stimulus = vce.scenarios(2.5, 1.2, 50e-6)[name]
    assert stimulus["supply"] == f"pwl(0 0 {length:g} 2.5)"
    assert stimulus["inp"] == stimulus["inn"] == f"pwl(0 0 {length:g} 1.45)"
    assert stimulus["step"] == pytest.approx(step)
    assert stimulus["stop"] == pytest.approx(length + 1e-6)


def test_slow_ramps_reach_full_supply(bench):
    """A device across the supply reads the full supply at the end of each slow ramp."""
    result = run(bench, CASES / "vce_probes.sp", "--scenarios", "ramp_1us,ramp_10us")
    figures(result)
    rows = table(Path(bench["SIGNOFF_DIR"]))
    for name in ("ramp_1us", "ramp_10us"):
        assert rows["xdut.xsupply.xq"][name] == pytest.approx(2.5, abs=1e-3)
        assert rows["xdut.xinput.xq"][name] == pytest.approx(1.45, abs=1e-3)


# ----------------------------------------------------------------------------
# Failures
# ----------------------------------------------------------------------------
def test_undefined_subckt(bench):
    fails(run(bench, CASES / "vce_undefined.sp"), "neither defined nor a kit device")


def test_unterminated_subckt(bench):
    fails(run(bench, CASES / "vce_unterminated.sp"), "has no .ends")


def test_wrong_port_count(bench):
    fails(run(bench, CASES / "vce_ports.sp"), "connects 2 nodes to subckt held")


def test_no_device(bench):
    fails(run(bench, CASES / "vce_none.sp"), "no npn13G2")


def test_garbled_file(bench, tmp_path):
    garbled = tmp_path / "garbled.sp"
    garbled.write_bytes(bytes(range(256)) * 4)
    fails(run(bench, garbled), "not a text file")


def test_missing_netlist(bench, tmp_path):
    bench["SIGNOFF_NETLIST"] = str(tmp_path / "absent.sp")
    fails(run(bench, CASES / "vce_known.sp"), "does not exist")


@pytest.mark.parametrize("name", ["SIGNOFF_NETLIST", "SIGNOFF_HEADER", "SIGNOFF_DIR",
                                  "SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_TEMP",
                                  "SIGNOFF_VDIG"])
def test_missing_environment(bench, name):
    del bench[name]
    fails(run(bench, CASES / "vce_known.sp"), name)


def test_bad_number(bench):
    bench["SIGNOFF_VDD"] = "2.5V"
    fails(run(bench, CASES / "vce_known.sp"), "SIGNOFF_VDD")


def test_unknown_scenario(bench):
    fails(run(bench, CASES / "vce_known.sp", "--scenarios", "ramp,warp"), "warp")


def test_ngspice_error(bench, tmp_path):
    header = tmp_path / "broken.spi"
    header.write_text(f".lib {tmp_path / 'absent.lib'} hbt_typ\n")
    bench["SIGNOFF_HEADER"] = str(header)
    fails(run(bench, CASES / "vce_known.sp", "--scenarios", "ramp"), "ngspice failed")


@pytest.mark.parametrize("output", [
    "doAnalyses: TRAN:  Timestep too small; time = 1.2e-07, timestep = 1e-21",
    "run simulation(s) aborted",
])
def test_ngspice_trouble_with_zero_exit(bench, tmp_path, output):
    """A run that complains but exits 0 must still fail the bench."""
    fake = tmp_path / "bin" / "ngspice"
    fake.parent.mkdir()
    fake.write_text(f"#!/bin/sh\necho '{output}'\nexit 0\n")
    fake.chmod(0o755)
    bench["PATH"] = f"{fake.parent}{os.pathsep}{bench['PATH']}"
    fails(run(bench, CASES / "vce_known.sp", "--scenarios", "ramp"), "ngspice failed")


@pytest.mark.parametrize("script, message", [
    ("exit 0", "was not written"),
    ("printf 'Title: x\\nBinary:\\n' > vce_ramp.raw", "not a real-valued raw file"),
])
def test_ngspice_without_result(bench, tmp_path, script, message):
    fake = tmp_path / "bin" / "ngspice"
    fake.parent.mkdir()
    fake.write_text(f"#!/bin/sh\n{script}\n")
    fake.chmod(0o755)
    bench["PATH"] = f"{fake.parent}{os.pathsep}{bench['PATH']}"
    fails(run(bench, CASES / "vce_known.sp", "--scenarios", "ramp"), message)

# ----------------------------------------------------------------------------
# test_trim.py  Tests of the itune trim's failure stop
# ----------------------------------------------------------------------------

import os
import shutil
import subprocess
import tomllib
from pathlib import Path

import pytest

REPO = Path(__file__).resolve().parents[1]
KIT = "ihp-sg13g2"
SECTIONS = [("cornerMOSlv.lib", "mos_tt"), ("cornerMOShv.lib", "mos_tt"),
            ("cornerRES.lib", "res_typ"), ("cornerCAP.lib", "cap_typ"),
            ("cornerHBT.lib", "hbt_typ"), ("cornerDIO.lib", "dio_tt")]
# the leaf cells of the sign-off, the drawn core aside, then the top
LIBRARY = tomllib.loads((REPO / "signoff" / "boost_biquad.toml").read_text())["library"]["cells"]
CELLS = [cell for cell in LIBRARY if cell != "ota34_core"] + ["biquad"]
# The drawn core as extracted (make layout), as signoff simulates it: the
# operating-point guesses of benches/nodesets.sp name its nets that way.
CORE = REPO / "build" / "extracted" / "ota34_core.selft.spice"


def deck(tmp_path, input_ac):
    """The equalizer at tt with the trim, the input ac given or left out."""
    models = Path(os.environ["PDK_ROOT"]) / KIT / "libs.tech" / "ngspice" / "models"
    lines = [f"* trim test, input ac {input_ac}",
             *(f".lib {models / name} {section}" for name, section in SECTIONS),
             ".temp 27",
             ".option method=gear reltol=1e-4",
             ".param vdd=2.5 vdig=1.2",
             f".include {CORE}",
             *(f".include {REPO / 'cells' / name}.sp" for name in CELLS),
             f".include {REPO / 'benches' / 'fixture.sp'}",
             "xdut inp inn outp outn b0 b1 b2 itune iref vdd 0 biquad",
             f"vip sip 0 dc 1.45 {input_ac}",
             f"vin sin 0 dc 1.45 {input_ac.replace('0.5', '-0.5')}",
             *(f"vb{bit} sb{bit} 0 0" for bit in range(3)),
             ".param itune=50u b0=0 b1=0 b2=0",
             ".control",
             "set num_threads=1",
             f".include {REPO / 'benches' / 'trim.sp'}",
             "echo after_trim = 1",
             ".endc",
             ".end"]
    path = tmp_path / "trim.sp"
    path.write_text("\n".join(lines) + "\n")
    return path


def simulate(tmp_path, input_ac):
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    assert os.environ.get("PDK_ROOT"), "PDK_ROOT is not set"
    assert CORE.exists(), f"{CORE} is missing: make layout writes it"
    shutil.copyfile(Path(os.environ["PDK_ROOT"]) / KIT / "libs.tech/ngspice/.spiceinit",
                    tmp_path / ".spiceinit")
    path = deck(tmp_path, input_ac)
    result = subprocess.run(["ngspice", "-b", path.name], cwd=tmp_path, capture_output=True,
                            text=True, env=dict(os.environ, PDK=KIT), timeout=600)
    return result.stdout + result.stderr


def test_trim_stops_without_crossing(tmp_path):
    """With no ac at the input there is no -90 degree point, so the run must end there."""
    output = simulate(tmp_path, "")
    assert "trim: no -90 degree crossing at itune" in output
    assert "after_trim" not in output
    assert "trim_steps =" not in output


def test_trim_ends_at_the_pole(tmp_path):
    """The same deck with its ac input reaches 400 MHz within 0.5 % and carries on."""
    output = simulate(tmp_path, "ac 0.5")
    assert "trim: no -90 degree crossing" not in output
    assert "after_trim = 1" in output
    steps = [line for line in output.splitlines() if line.startswith("trim_steps =")]
    assert len(steps) == 1 and 1 <= float(steps[0].split("=")[1]) <= 8
    crossings = [float(line.split("=")[1]) for line in output.splitlines()
                 if line.startswith("f90 ")]
    assert crossings and crossings[-1] == pytest.approx(400e6, rel=0.005)

#-------------------------------------------------------------------------------
# test_loop.py  Tests of the loop bench's probe and phase margin
#-------------------------------------------------------------------------------
import cmath
import importlib.util
import math
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
_spec = importlib.util.spec_from_file_location("loop", ROOT / "benches" / "loop.py")
loop = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(loop)

BIAS = """* cells
.subckt bias IREF TRIM0 TRIM1 TRIM2 TRIM3 VBIAS VCAS VDD VSS
XM2r X VCAS r1 VSS sg13_lv_nmos w=30u l=0.13u ng=3
XM1r r1 VBIAS sr VSS sg13_lv_nmos w=60u l=0.13u ng=6
.ends bias
"""


def write_gain(path, points):
    path.write_text("".join(f" {f:.6e} {g.real:.6e} {g.imag:.6e}\n" for f, g in points))


# Known loop in ngspice
@pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not installed")
def test_known_two_pole_loop(tmp_path):
    # crossover 905.4 kHz, PM = 180 - atan(905.4k/1k) - atan(905.4k/10M) = 84.89 deg;
    # twice the gain would give 79.88 deg and positive feedback a negative margin
    subprocess.run(["ngspice", "-b", str(ROOT / "tests" / "cases" / "loop_known.sp")],
                   cwd=tmp_path, check=True, capture_output=True)
    margin, crossing = loop.phase_margin(*loop.read_loop_gain(tmp_path / "loop_known.txt"))
    assert margin == pytest.approx(84.89, abs=0.2)
    assert crossing == pytest.approx(905.4e3, rel=0.01)


# Phase margin on synthetic loops
def test_integrator_has_90_degrees(tmp_path):
    fu = 20e6
    points = [(f, fu / (1j * f)) for f in (10 ** (3 + k / 40) for k in range(281))]
    write_gain(tmp_path / "t.txt", points)
    margin, crossing = loop.phase_margin(*loop.read_loop_gain(tmp_path / "t.txt"))
    assert margin == pytest.approx(90.0, abs=0.01)
    assert crossing == pytest.approx(fu, rel=0.005)


def test_three_poles_unwrap_past_180(tmp_path):
    # 100 / (1 + s/p)^3 with p at 1 MHz: crossover where (1 + x^2)^1.5 = 100, x = 4.532,
    # phase -3 atan(4.533) = -232.68 deg, margin -52.68 deg (unstable, and read as such)
    points = [(f, 100 / (1 + 1j * f / 1e6) ** 3) for f in (10 ** (3 + k / 40) for k in range(281))]
    margin, crossing = loop.phase_margin([p[0] for p in points], [p[1] for p in points])
    assert margin == pytest.approx(-52.68, abs=0.3)
    assert crossing == pytest.approx(4.532e6, rel=0.01)


def test_no_crossing_fails():
    freqs = [1e3, 1e4, 1e5]
    with pytest.raises(ValueError):
        loop.phase_margin(freqs, [0.5, 0.2, 0.1])
    with pytest.raises(ValueError):
        loop.phase_margin(freqs, [50, 20, 10])


def test_least_margin_in_both_orders():
    assert loop.least_margin({0: 71.8, 15: 69.0}) == 69.0
    assert loop.least_margin({0: 69.0, 15: 71.8}) == 69.0
    with pytest.raises(ValueError):
        loop.least_margin({})


# Reading the wrdata file
def test_missing_or_garbled_file_fails(tmp_path):
    with pytest.raises(ValueError):
        loop.read_loop_gain(tmp_path / "absent.txt")
    (tmp_path / "bad.txt").write_text(" 1.0e3 2.0 nan\n 1.0e4 1.0 0.0\n")
    with pytest.raises(ValueError):
        loop.read_loop_gain(tmp_path / "bad.txt")
    (tmp_path / "short.txt").write_text(" 1.0e3 2.0\n 1.0e4 1.0\n")
    with pytest.raises(ValueError):
        loop.read_loop_gain(tmp_path / "short.txt")


# Probe placement in the bias netlist
def test_probe_breaks_the_replica_gate():
    text = loop.probed_bias(BIAS)
    assert ".subckt bias_probed " in text
    assert "XM1r r1 gp sr VSS" in text
    assert "Vpr gp VBIAS" in text and "Ipr 0 gp" in text
    assert "XM2r X VCAS r1" in text


def test_probe_refuses_a_changed_netlist():
    with pytest.raises(ValueError):
        loop.probed_bias(BIAS.replace("XM1r r1 VBIAS", "XM1r r1 VB"))
    with pytest.raises(ValueError):
        loop.probed_bias(BIAS.replace("XM2r", "XM1r"))
    with pytest.raises(ValueError):
        loop.probed_bias(BIAS.replace(".subckt bias", ".subckt lna"))

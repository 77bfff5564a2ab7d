#-------------------------------------------------------------------------------
# test_trim_tool.py  Tests of the trim law and production trim script
#-------------------------------------------------------------------------------
import csv
import importlib.util
import os
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
from model import trim as law  # noqa: E402

TOOL = os.path.join(ROOT, "tools", "trim.py")
PARTS = os.path.join(ROOT, "tests", "cases", "trim_review_parts.csv")
PIN_PARTS = os.path.join(ROOT, "tests", "cases", "trim_pin_parts.csv")

_spec = importlib.util.spec_from_file_location("trim_tool", TOOL)
trim_tool = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(trim_tool)


def tool(*args):
    return subprocess.run([sys.executable, TOOL, *args], capture_output=True, text=True)


def figures(text):
    return dict(line.split(" = ") for line in text.splitlines())


def pin(lna_ma, code, iref_ua=None):
    """The VDD pin reading, in mA as text, of a part on the law whose LNA draws lna_ma at a code."""
    iref = (iref_ua or law.IREF_A * 1e6) * 1e-6
    return f"{lna_ma + law.bias_current(code, iref) * 1e3:.6f}"


def trim_part(currents_ma, *options):
    """Both calls of the script on a part whose LNA current at code c is currents_ma[c], read at the VDD pin
    as a tester reads it, with the reference at 50 uA."""
    mid = pin(currents_ma[law.MID_CODE], law.MID_CODE)
    first = tool(mid, "--iref-ua=50", *options)
    assert first.returncode == 0, first.stderr
    code = figures(first.stdout)["read_code"]
    second = tool(mid, code, pin(currents_ma[int(code)], int(code)), "--iref-ua=50", *options)
    assert second.returncode == 0, second.stderr
    return figures(second.stdout)


def nearest(currents_ma, target_ma):
    return min(range(len(currents_ma)), key=lambda c: abs(currents_ma[c] - target_ma))


#--- A synthetic law, by hand ---------------------------------------------------
# INPUT 40, BASE 40, bits 1 2 4 8, SINK 20, PMOS 10, REPLICA 10, GATE 10, no aim:
#   n(code) = 10 (40 + code) - 20 = 380 + 10 code ; n(8) = 460, n(0) = 380, n(15) = 530
#   one step is 10 / 460 of the mid-code current: 0.1 mA a step at 4.6 mA
#   at 40 uA the bias block draws (11 (40 + code) + 10) uA: 0.538 mA at the mid code, 0.450 at code 0
SYNTHETIC = {"INPUT_UNITS": 40.0, "BASE_UNITS": 40.0, "BIT_UNITS": (1, 2, 4, 8), "SINK_UNITS": 20.0,
             "PMOS_GAIN": 10.0, "REPLICA_GAIN": 10.0, "GATE_UNITS": 10.0, "AIM": 0.0, "IREF_A": 40e-6}


@pytest.fixture
def synthetic(monkeypatch):
    for name, value in SYNTHETIC.items():
        monkeypatch.setattr(law, name, value)


def run_tool(capsys, *args):
    """tools/trim.py in this process, so that it sees the synthetic law, at 40 uA; (exit code, figures)."""
    code = trim_tool.main([*args, "--iref-ua", "40"])
    return code, figures(capsys.readouterr().out)


def synthetic_part(mid_ma, step_ma):
    """A linear part: I(code) = mid + step (code - 8), mA."""
    return [mid_ma + step_ma * (c - 8) for c in range(16)]


def test_law_hand_values(synthetic):
    assert law.units(11) == 1 + 2 + 8
    assert law.pg_units(8) == pytest.approx(460.0)
    # 10 x 460 x 40 uA / 40 = 4.6 mA
    assert law.lna_current(8, 40e-6) == pytest.approx(4.6e-3, rel=1e-12)
    assert law.step_fraction() == pytest.approx(10 / 460, rel=1e-12)
    low, high = law.trim_range()
    assert low == pytest.approx(380 / 460 - 1, rel=1e-12)
    assert high == pytest.approx(530 / 460 - 1, rel=1e-12)
    assert law.bias_current(8, 40e-6) == pytest.approx(0.538e-3, rel=1e-12)
    assert law.bias_current(0, 40e-6) == pytest.approx(0.450e-3, rel=1e-12)
    # 4.6 + 0.538 mA at the pin; a reading of 0.538 mA or less leaves nothing for the LNA
    assert law.pin_current(8, 40e-6) == pytest.approx(5.138e-3, rel=1e-12)
    assert law.lna_from_pin(5.138e-3, 8, 40e-6) == pytest.approx(4.6e-3, rel=1e-12)
    with pytest.raises(ValueError):
        law.lna_from_pin(0.538e-3, 8, 40e-6)


def test_units_rejects_bad_code():
    for code in (-1, 16, 2.0, "3"):
        with pytest.raises(ValueError):
            law.units(code)


#--- First pick, from the mid code alone ----------------------------------------
# The LNA draws I = the pin reading - 0.538 mA; u = (460 x 5 / I + 20) / 10 - 40
#   pin 5.538 mA, I = 5.0 -> 8.00 -> 8 ; pin 5.138, I = 4.6 -> 12.00 -> 12 ; pin 6.038, I = 5.5 -> 3.82 -> 4
# A doubled step would give 10 and 6 for the last two; a swapped sign 4 and 12. Taking the pin
# reading for the LNA's current would give 4, 7 and 0.
@pytest.mark.parametrize("pin_ma, lna_ma, code", [("5.538", 5.0, 8), ("5.138", 4.6, 12), ("6.038", 5.5, 4)])
def test_first_pick_hand_values(synthetic, capsys, pin_ma, lna_ma, code):
    exit_code, out = run_tool(capsys, pin_ma)
    assert exit_code == 0
    assert out == {"read_code": str(code), "target_ma": "5.0000"}
    assert law.code_from_mid_current(lna_ma * 1e-3) == code


#--- Second reading: a step 5 % off the law -------------------------------------
# Mid code 4.6 mA, the law's step 0.1 mA. Aimed at 5.16 mA the law wants
# 8 + 0.56 / 0.1 = 13.6 units and reads code 14.
#   step 0.105 mA (5 % long): I(13) = 5.125, I(14) = 5.230; 13 is 0.035 off, 14 is 0.070 off
#   step 0.095 mA (5 % short), aimed at 5.14 mA: the law reads 13; I(13) = 5.075,
#   I(14) = 5.170; 14 is 0.030 off, 13 is 0.065 off
# The one-reading law would keep 14 and 13.
@pytest.mark.parametrize("step_ma, target_ma, read, code, expected_ma", [
    (0.105, "5.16", 14, 13, 5.125),
    (0.095, "5.14", 13, 14, 5.170),
])
def test_step_off_the_law_picks_the_nearest(synthetic, capsys, step_ma, target_ma, read, code, expected_ma):
    part = synthetic_part(4.6, step_ma)
    exit_code, out = run_tool(capsys, pin(4.6, 8), "--target-ma", target_ma)
    assert exit_code == 0 and out["read_code"] == str(read)
    exit_code, out = run_tool(capsys, pin(4.6, 8), str(read), pin(part[read], read), "--target-ma", target_ma)
    assert exit_code == 0
    assert out["code"] == str(code)
    assert float(out["lna_ma"]) == pytest.approx(expected_ma, abs=1e-4)
    assert float(out["expected_ma"]) == pytest.approx(float(pin(expected_ma, code)), abs=1e-4)
    assert float(out["step_ma"]) == pytest.approx(step_ma, abs=1e-5)
    assert out["in_reach"] == "1"
    assert nearest(part, float(target_ma)) == code


def test_step_off_the_law_on_the_real_law():
    # The same part on the project's law, with s its step over the mid-code current:
    # I(c) = I(8) (1 + 1.05 s (c - 8)) and I(8) = aim / (1 + 5.6 s). The law wants
    # 8 + 5.6 = 13.6 and reads 14; the part itself is nearest at 8 + 5.6 / 1.05 = 13.33.
    s = law.step_fraction()
    aim_ma = law.aimed_target() * 1e3
    mid_ma = aim_ma / (1 + 5.6 * s)
    part = [mid_ma * (1 + 1.05 * s * (c - 8)) for c in range(16)]
    assert law.code_from_mid_current(mid_ma * 1e-3, law.aimed_target()) == 14
    out = trim_part(part)
    assert out["read_code"] == "14" and out["code"] == "13" == str(nearest(part, aim_ma))


def test_read_code_kept_on_a_part_that_follows_the_law(synthetic, capsys):
    # step 0.1 mA as the law says, 5.16 mA: I(14) = 5.2 is 0.04 off, I(13) = 5.1 is 0.06 off
    part = synthetic_part(4.6, 0.1)
    exit_code, out = run_tool(capsys, pin(4.6, 8), "14", pin(part[14], 14), "--target-ma", "5.16")
    assert exit_code == 0 and out["code"] == "14"


def test_mid_code_read_twice_takes_the_law_step(synthetic, capsys):
    # 5.0 mA reads code 8 again; the law's step 5.0 x 10 / 460 = 0.1087 mA stands in
    exit_code, out = run_tool(capsys, pin(5.0, 8), "8", pin(5.0, 8))
    assert exit_code == 0
    assert out["code"] == "8"
    assert float(out["step_ma"]) == pytest.approx(5.0 * 10 / 460, abs=1e-5)


#--- Both end codes ---------------------------------------------------------------
# Low: mid 4.0 mA, step 4.0 / 46 = 0.08696 mA; u = (460 x 5 / 4 + 20) / 10 - 40 = 19.5
#   reads 15; I(15) = 4.6087 mA and half a step above it is 4.652, short of 5.0
# High: mid 6.5 mA, step 0.1413 mA; u = (460 x 5 / 6.5 + 20) / 10 - 40 = -2.6
#   reads 0; I(0) = 6.5 x 380 / 460 = 5.370 mA, beyond half a step from 5.0
@pytest.mark.parametrize("mid_ma, read, reach", [(4.0, 15, "0"), (6.5, 0, "0"), (4.6, 12, "1")])
def test_both_end_codes(synthetic, capsys, mid_ma, read, reach):
    part = synthetic_part(mid_ma, mid_ma / 46)
    exit_code, out = run_tool(capsys, pin(mid_ma, 8))
    assert exit_code == 0 and out["read_code"] == str(read)
    exit_code, out = run_tool(capsys, pin(mid_ma, 8), str(read), pin(part[read], read))
    assert exit_code == 0
    assert out["code"] == str(read) and out["in_reach"] == reach


# A step 5 % short (0.095 mA), aimed at 5.24 mA: the law wants 8 + 0.64 / 0.1 = 14.4
# and reads 14; I(14) = 5.170 is 0.070 off, I(15) = 5.265 only 0.025. Aimed at 3.86 mA
# it wants 0.6 and reads 1; I(1) = 3.935 is 0.075 off, I(0) = 3.840 only 0.020.
@pytest.mark.parametrize("target_ma, read, code", [("5.24", 14, 15), ("3.86", 1, 0)])
def test_end_code_reached_by_the_move(synthetic, capsys, target_ma, read, code):
    part = synthetic_part(4.6, 0.095)
    exit_code, out = run_tool(capsys, pin(4.6, 8), "--target-ma", target_ma)
    assert exit_code == 0 and out["read_code"] == str(read)
    exit_code, out = run_tool(capsys, pin(4.6, 8), str(read), pin(part[read], read), "--target-ma", target_ma)
    assert exit_code == 0
    assert out["code"] == str(code) == str(nearest(part, float(target_ma))) and out["in_reach"] == "1"


#--- Garbled or missing readings fail, with no code -------------------------------
MID = "6.2"                                                      # pin mA, 5.07 mA in the LNA at 50 uA
READ = str(law.code_from_mid_current(law.lna_from_pin(6.2e-3, law.MID_CODE), law.aimed_target()))
OTHER = str((int(READ) + 1) % 16)
REF = "--iref-ua=50"


@pytest.mark.parametrize("args", [
    [REF], ["abc", REF], ["5,0", REF], ["nan", REF], ["-4.9", REF], ["0", REF], ["inf", REF],
    [MID, REF, "--target-ma", "x"],
    [MID, READ, REF],                     # second reading without its current
    [MID, READ, MID, "5.1", REF],         # one reading too many
    [MID, READ + ".0", MID, REF],         # code not a whole number
    [MID, "x", MID, REF],
    [MID, "16", MID, REF],
    [MID, OTHER, "6.3", REF],             # a code the first call did not ask for
    [MID, READ, "abc", REF],
    [MID, READ, "nan", REF],
    [MID, READ, "", REF],
    ["4.5", "15", "4.4", REF],            # the LNA's part falls with the code: not this DAC
    ["1.0", REF],                         # less than the bias block draws at the mid code
    [MID],                                # no reference current
    [MID, "--iref-ua", "x"],
    [MID, "--iref-ua", "-50"],
    [MID, "--iref-ua", "nan"],
])
def test_garbled_or_missing_reading_fails(args):
    p = tool(*args)
    assert p.returncode != 0
    assert "code =" not in p.stdout


#--- The review's parts, from transistor runs, read at the pin through the law ---------
def review_parts():
    """{part: [16 currents, mA]} of tests/cases/trim_review_parts.csv."""
    parts = {}
    with open(PARTS) as f:
        for row in csv.DictReader(line for line in f if not line.startswith("#")):
            parts.setdefault(row["part"], {})[int(row["code"])] = float(row["current_ma"])
    return {name: [codes[c] for c in range(16)] for name, codes in parts.items()}


def test_review_parts_are_all_there():
    assert sorted(review_parts()) == ["ff_cold_149", "ff_hot_13", "ff_hot_23", "ff_hot_23_iref_51.8",
                                      "ff_hot_23_iref_52.0", "ff_hot_37"]


@pytest.mark.parametrize("name", ["ff_cold_149", "ff_hot_13", "ff_hot_23", "ff_hot_23_iref_51.8",
                                  "ff_hot_23_iref_52.0", "ff_hot_37"])
def test_review_part_gets_its_nearest_code(name):
    part = review_parts()[name]
    out = trim_part(part)
    assert int(out["code"]) == nearest(part, law.aimed_target() * 1e3)


#--- Whole front ends read at the VDD pin, from transistor runs ----------------------
def pin_parts():
    """{part: ([16 VDD pin currents], [16 LNA currents]), mA} of tests/cases/trim_pin_parts.csv."""
    parts = {}
    with open(PIN_PARTS) as f:
        for row in csv.DictReader(line for line in f if not line.startswith("#")):
            codes = parts.setdefault(row["part"], {})
            codes[int(row["code"])] = (float(row["vdd_pin_ma"]), float(row["lna_ma"]))
    return {name: ([codes[c][0] for c in range(16)], [codes[c][1] for c in range(16)])
            for name, codes in parts.items()}


@pytest.mark.parametrize("name", ["tt", "ss", "ff"])
def test_pin_part_gets_the_lna_nearest_code(name):
    # the bias block draws 0.96 to 1.27 mA beside the LNA; taken for the LNA's, the pin
    # readings of these parts ask for code 0, where the LNA is 12 % under the target
    pins, lna = pin_parts()[name]
    mid = f"{pins[law.MID_CODE]:.6f}"
    first = figures(tool(mid, "--iref-ua=50").stdout)["read_code"]
    out = figures(tool(mid, first, f"{pins[int(first)]:.6f}", "--iref-ua=50").stdout)
    assert int(out["code"]) == nearest(lna, law.aimed_target() * 1e3)
    assert float(out["lna_ma"]) == pytest.approx(lna[int(out["code"])], rel=0.003)
    assert law.code_from_mid_current(pins[law.MID_CODE] * 1e-3, law.aimed_target()) == 0


#--- Differential non-linearity ----------------------------------------------------
def test_dnl_of_a_linear_dac_is_zero():
    currents = [law.lna_current(c) for c in range(16)]
    assert law.dnl_lsb(currents) == pytest.approx(0.0, abs=1e-12)


def test_dnl_of_a_short_msb():
    # bit 3 with 7 units: the step from code 7 to 8 is 0 units against an LSB of
    # (7 + 7) / 15 units over codes 0..15, so DNL = |0 - 1| = 1.0 there
    units = [sum(u for k, u in enumerate((1, 2, 4, 7)) if (c >> k) & 1) for c in range(16)]
    currents = [1e-3 + 1e-4 * u for u in units]
    assert law.dnl_lsb(currents) == pytest.approx(1.0, abs=1e-9)


def test_dnl_rejects_short_or_garbled_lists():
    with pytest.raises(ValueError):
        law.dnl_lsb([1e-3] * 15)
    with pytest.raises(ValueError):
        law.dnl_lsb([1e-3 + 1e-4 * c for c in range(15)] + [float("nan")])
    with pytest.raises(ValueError):
        law.dnl_lsb([2e-3 - 1e-4 * c for c in range(16)])


#--- Mismatch ----------------------------------------------------------------------
def test_device_sigma_hand_value():
    # 1u x 16u nmos at gm/I 10: local sqrt((10 * 3.9m)^2 + 0.005^2) / 4 = 0.009829 ;
    # W 4n / 1u = 0.004 ; L 2n / 16u = 1.25e-4 ; total 0.010613
    assert law.device_sigma(10.0, 1e-6, 16e-6) == pytest.approx(0.010613, rel=1e-3)
    # a quarter of the area doubles the local part
    assert law.device_sigma(10.0, 1e-6, 4e-6) > 1.8 * law.device_sigma(10.0, 1e-6, 16e-6)


def test_device_sigma_instances():
    # 120u x 0.13u nmos at gm/I 10: local sqrt(0.039^2 + 0.005^2) / sqrt(15.6) = 0.009955 ;
    # one instance: W 4n / 120u = 3.3e-5, L 2n / 0.13u = 0.015385, total 0.018325 ;
    # six instances: W 3.3e-5 sqrt(6) = 8.2e-5, L 0.015385 / sqrt(6) = 0.006281, total 0.011771
    assert law.device_sigma(10.0, 120e-6, 0.13e-6) == pytest.approx(0.018325, rel=1e-3)
    assert law.device_sigma(10.0, 120e-6, 0.13e-6, instances=6) == pytest.approx(0.011771, rel=1e-3)
    for bad in (0, 1.5, "2"):
        with pytest.raises(ValueError):
            law.device_sigma(10.0, 120e-6, 0.13e-6, instances=bad)

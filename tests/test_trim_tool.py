#-------------------------------------------------------------------------------
# test_trim_tool.py  Tests of the trim law and production trim script
#-------------------------------------------------------------------------------
import os
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
from model import trim as law  # noqa: E402

TOOL = os.path.join(ROOT, "tools", "trim.py")


def tool(*args):
    return subprocess.run([sys.executable, TOOL, *args], capture_output=True, text=True)


#--- DAC law, worked by hand ---------------------------------------------------
# n(8) = 9.75 (38.5 + 8) - 22 = 431.375 ; n(0) = 353.375 ; n(15) = 499.625
def test_law_hand_values():
    assert law.units(11) == 1 + 2 + 8
    assert law.pg_units(8) == pytest.approx(431.375)
    assert law.lna_current(8, 50e-6) == pytest.approx(10 * 431.375 * 50e-6 / 43.5, rel=1e-12)
    assert law.step_fraction() == pytest.approx(9.75 / 431.375, rel=1e-12)
    low, high = law.trim_range()
    assert low == pytest.approx(353.375 / 431.375 - 1, rel=1e-12)
    assert high == pytest.approx(499.625 / 431.375 - 1, rel=1e-12)


def test_units_rejects_bad_code():
    for code in (-1, 16, 2.0, "3"):
        with pytest.raises(ValueError):
            law.units(code)


#--- Code from one current, both signs --------------------------------------------
# u = (431.375 * 5 / I + 22) / 9.75 - 38.5
#   I = 5.0 mA -> 8.00 -> 8 ; I = 4.5 -> 12.92 -> 13 ; I = 5.5 -> 3.98 -> 4
# A doubled step would give 10 and 6 for the last two; a swapped sign 3 and 12.
@pytest.mark.parametrize("current_ma, code", [("5.0", 8), ("4.5", 13), ("5.5", 4)])
def test_known_current_gives_known_code(current_ma, code):
    p = tool(current_ma)
    assert p.returncode == 0, p.stderr
    assert f"code = {code}\n" in p.stdout
    assert law.code_from_mid_current(float(current_ma) * 1e-3) == code


def test_both_code_ends():
    # 4.0 mA needs u = 19.1, beyond the top; 7.0 mA needs u = -4.6, below code 0
    low = tool("4.0")
    assert low.returncode == 0 and "code = 15\n" in low.stdout and "outside the trim's reach" in low.stdout
    high = tool("7.0")
    assert high.returncode == 0 and "code = 0\n" in high.stdout and "outside the trim's reach" in high.stdout
    inside = tool("5.0")
    assert "outside" not in inside.stdout


@pytest.mark.parametrize("args", [[], ["abc"], ["5,0"], ["nan"], ["-4.9"], ["0"], ["inf"], ["5.0", "--target-ma", "x"]])
def test_garbled_or_missing_current_fails(args):
    p = tool(*args)
    assert p.returncode != 0
    assert "code =" not in p.stdout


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


def test_trimmed_errors_nominal_is_the_quantisation():
    # no mismatch, no drift: the error after trim is at most half an LSB of the target
    errors = law.trimmed_errors(400, 1, law.TARGET_A, 0.0, 0.0, 0.0)
    half = 0.5 * law.step_fraction() * 100 * 1.1
    assert max(errors) <= half
    assert max(errors) > 0.5 * half
    # a 3 % drift moves every sample by about 3 %
    drifted = law.trimmed_errors(400, 1, law.TARGET_A, 0.0, 0.0, 0.03)
    assert min(drifted) > 3.0 - half


def test_trimmed_errors_follow_the_corner_current():
    # a corner 10 % high at the mid code is trimmed back to within half a step of
    # the sample's own current: 0.5 * 2.26 % * 1.10 * 1.05 = 1.31 %
    half = 0.5 * law.step_fraction() * 100 * 1.10 * 1.05
    assert max(law.trimmed_errors(400, 2, 1.10 * law.TARGET_A, 0.0, 0.0, 0.0)) <= half
    # 40 % high is beyond the reach (-18 %): with the reference 5 % low, code 0 still
    # leaves 1.4 * 0.95 * 0.8192 - 1 = 9.0 %
    assert min(law.trimmed_errors(400, 2, 1.40 * law.TARGET_A, 0.0, 0.0, 0.0)) > 8.5

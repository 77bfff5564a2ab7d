#-------------------------------------------------------------------------------
# test_tone_measure.py  Known answers through the tone and drift measurements
#-------------------------------------------------------------------------------
# A deck that names a node that does not exist must fail, with no figure.
import re
import shutil
import subprocess
from pathlib import Path

import pytest

HERE = Path(__file__).parent
CASE = HERE / "cases" / "tone_measure.sp"
TX_CASE = HERE / "cases" / "tx_read.sp"


def run_deck(path, tmp_path):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH: the measurement cannot be run")
    out = subprocess.run(["ngspice", "-b", str(path)], cwd=tmp_path, capture_output=True, text=True, timeout=120)
    return out.returncode, out.stdout + out.stderr


def figures(text):
    found = {}
    for name, value in re.findall(r"^(\w+) = (\S+)$", text, re.M):
        found[name] = float(value)
    return found


def known_figures(path, folder):
    code, text = run_deck(path, folder)
    assert code == 0, text[-2000:]
    return figures(text)


@pytest.fixture(scope="module")
def known(tmp_path_factory):
    return known_figures(CASE, tmp_path_factory.mktemp("tone"))


def test_amplitude_is_the_peak_not_twice_or_half(known):
    assert known["amp_a_v"] == pytest.approx(0.70803, rel=2e-3)


def test_insertion_loss_known_answer(known):
    assert known["il_db"] == pytest.approx(1.000, abs=0.005)


def test_gain_known_answer_whatever_the_phase(known):
    assert known["gain_db"] == pytest.approx(20.000, abs=0.01)


def test_dc_level_over_whole_periods(known):
    assert known["dc_a_v"] == pytest.approx(0.2, abs=1e-4)


@pytest.fixture(scope="module")
def tx_known(tmp_path_factory):
    return known_figures(TX_CASE, tmp_path_factory.mktemp("tx"))


def test_tx_read_is_twenty_whole_periods_less_one_step(tx_known):
    assert tx_known["read_periods"] == pytest.approx(639 / 32, abs=1e-3)


def test_tx_insertion_loss_known_answer(tx_known):
    assert tx_known["il_db"] == pytest.approx(1.000, abs=0.005)


def test_tx_trough_between_samples(tx_known):
    assert tx_known["trough_v"] == pytest.approx(0.5, abs=5e-5)
    assert tx_known["trough_sampled_v"] > tx_known["trough_v"]


def test_drift_slope_sign_and_size(tx_known):
    assert tx_known["drift_mv_per_us"] == pytest.approx(5.0, rel=0.02)


def test_missing_node_fails(tmp_path):
    broken = tmp_path / "broken.sp"
    broken.write_text(CASE.read_text().replace("v(a)*cos", "v(nosuchnode)*cos"))
    code, text = run_deck(broken, tmp_path)
    assert re.search(r"(?i)error|no such vector", text)
    assert "il_db" not in figures(text) or not (0.9 < figures(text)["il_db"] < 1.1)


def test_tx_missing_node_fails(tmp_path):
    broken = tmp_path / "broken_tx.sp"
    broken.write_text(TX_CASE.read_text().replace("v(d)[", "v(nosuchnode)["))
    code, text = run_deck(broken, tmp_path)
    assert re.search(r"(?i)error|no such vector", text)
    assert "trough_v" not in figures(text) or figures(text)["trough_v"] != pytest.approx(0.5, abs=5e-5)

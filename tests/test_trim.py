#-------------------------------------------------------------------------------
# test_trim.py  Tests of the trim bench's code search and reader
#-------------------------------------------------------------------------------
import importlib.util
import os
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
_spec = importlib.util.spec_from_file_location("trim", os.path.join(ROOT, "benches", "trim.py"))
trim = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(trim)

CASES = os.path.join(ROOT, "tests", "cases")


def test_err_pct_known_answer():
    # |5.2 - 5.0| / 5.0 * 100 = 4.0 ; a factor of 2 would give 8 or 2, a swapped sign the same 4 (absolute)
    assert trim.err_pct(5.2e-3, 5.0e-3) == pytest.approx(4.0, abs=1e-9)
    assert trim.err_pct(4.9e-3, 5.0e-3) == pytest.approx(2.0, abs=1e-9)
    # relative to the target, not to the current: |4.0 - 5.0| / 5.0 = 20 %, not 25 %
    assert trim.err_pct(4.0e-3, 5.0e-3) == pytest.approx(20.0, abs=1e-9)


def test_err_pct_rejects_garbage():
    with pytest.raises(ValueError):
        trim.err_pct(float("nan"), 5e-3)
    with pytest.raises(ValueError):
        trim.err_pct(5e-3, 0.0)


def test_pick_code_nearest_rising_and_falling():
    # rising currents 4.0, 4.1, ... mA: target 4.52 mA is nearest code 5 (4.5 mA), not 6 (4.6)
    rising = {c: (4.0 + 0.1 * c) * 1e-3 for c in range(16)}
    assert trim.pick_code(rising, 4.52e-3) == 5
    # the same values in the other order: now code 10 holds 4.5 mA
    falling = {c: (5.5 - 0.1 * c) * 1e-3 for c in range(16)}
    assert trim.pick_code(falling, 4.52e-3) == 10


def test_pick_code_nearest_not_first_below_or_above():
    # 4.95 lies below the target by 0.05, 5.10 above by 0.10: the nearer (below) wins; swapped, the above one wins
    assert trim.pick_code({0: 4.95e-3, 1: 5.10e-3}, 5.0e-3) == 0
    assert trim.pick_code({0: 5.10e-3, 1: 4.95e-3}, 5.0e-3) == 1
    assert trim.pick_code({0: 5.05e-3, 1: 4.90e-3}, 5.0e-3) == 0
    assert trim.pick_code({0: 4.90e-3, 1: 5.05e-3}, 5.0e-3) == 1


def test_pick_code_end_codes():
    # a current low everywhere picks the top code, high everywhere the bottom code (both end codes reachable)
    low = {c: (3.0 + 0.05 * c) * 1e-3 for c in range(16)}
    high = {c: (7.0 + 0.05 * c) * 1e-3 for c in range(16)}
    assert trim.pick_code(low, 5e-3) == 15
    assert trim.pick_code(high, 5e-3) == 0


def test_pick_code_rejects_missing_or_garbled():
    with pytest.raises(ValueError):
        trim.pick_code({}, 5e-3)
    with pytest.raises(ValueError):
        trim.pick_code({0: 5e-3, 1: float("nan")}, 5e-3)


def test_ref_current_is_seeded_and_within_5pct():
    vals = [trim.ref_current(s) for s in range(1, 201)]
    assert trim.ref_current(7) == trim.ref_current(7)
    assert all(47.5e-6 <= v <= 52.5e-6 for v in vals)
    assert max(vals) > 52.0e-6 and min(vals) < 48.0e-6   # it does spread over the +-5 %


def _read(name):
    with open(os.path.join(CASES, name)) as f:
        return f.read()


def test_parse_figures_good_log():
    fig = trim.parse_figures(_read("trim_good.log"), ["isearch0", "isearch1"])
    assert fig["isearch0"] == pytest.approx(3.6186064578e-03, rel=1e-12)
    assert fig["isearch1"] == pytest.approx(3.7192598419e-03, rel=1e-12)


def test_parse_figures_missing_fails():
    with pytest.raises(ValueError, match="missing"):
        trim.parse_figures(_read("trim_missing.log"), ["isearch0", "isearch1"])


def test_parse_figures_garbled_fails():
    with pytest.raises(ValueError, match="garbled"):
        trim.parse_figures(_read("trim_garbled.log"), ["isearch0", "isearch1"])


def test_script_fails_without_its_inputs(tmp_path):
    # no header or netlist: the bench must exit non-zero, not print figures
    env = dict(os.environ, SIGNOFF_HEADER=str(tmp_path / "none.spice"),
               SIGNOFF_NETLIST=str(tmp_path / "none.spice"), SIGNOFF_DIR=str(tmp_path),
               SIGNOFF_TEMP="27", SIGNOFF_VDD="1.2", SIGNOFF_VDDH="3.3", SIGNOFF_SEED="1")
    p = subprocess.run([sys.executable, os.path.join(ROOT, "benches", "trim.py")], env=env,
                       capture_output=True, text=True)
    assert p.returncode != 0
    assert "err_pct" not in p.stdout


#--- Reference given by the run -------------------------------------------------------
def test_given_ref_current():
    assert trim.given_ref_current("52.0") == pytest.approx(52.0e-6, rel=1e-12)
    assert trim.given_ref_current("47.5") == pytest.approx(47.5e-6, rel=1e-12)
    for text in ("abc", "nan", "", "52.6", "47.4", "520"):
        with pytest.raises(ValueError):
            trim.given_ref_current(text)


#--- Production code through the script, and the DAC's shape ---------------------------
def law_part(span):
    """Currents of a part that follows the law with its span scaled: I(c) = I(8) (1 + span (r(c) - 1))."""
    mid = trim.law.aimed_target()
    return {c: mid * (1 + span * (trim.law.relative_current(c) - 1)) for c in range(16)}


def test_production_code_is_the_nearest_through_the_script():
    # a part 5 % steeper than the law, with the target 5.6 of its steps above the mid code:
    # the law reads code 14 (13.6 steps by the law), the part is nearest at code 13 (13.33).
    # The tester reads the VDD pin, which adds the bias block's current at 47.5 uA.
    s = trim.law.step_fraction()
    aim = trim.law.aimed_target()
    mid = aim / (1 + 5.6 * s)
    part = {c: mid * (1 + 1.05 * s * (c - 8)) for c in range(16)}
    iref = 47.5e-6
    assert trim.production_code(lambda c: part[c] + trim.law.bias_current(c, iref), iref) == (13, 14)
    assert trim.pick_code(part, aim) == 13
    # fed the LNA's own current as if it were the pin's, the script reads code 15 and sets it
    assert trim.production_code(part.__getitem__, iref) == (15, 15)


def test_dac_shape_of_the_law_and_of_a_longer_span():
    # a part on the law: span error 0, bits of 1, 2, 4 and 8 units (the law's BIT_UNITS)
    err, weights = trim.dac_shape([law_part(1.0)[c] for c in range(16)])
    assert err == pytest.approx(0.0, abs=1e-12)
    assert weights == pytest.approx(list(trim.law.BIT_UNITS), abs=1e-9)
    # the same part with every step 10 % longer: span error +10 %, the same weights
    err, weights = trim.dac_shape([law_part(1.10)[c] for c in range(16)])
    assert err == pytest.approx(0.10, abs=1e-12)
    assert weights == pytest.approx(list(trim.law.BIT_UNITS), abs=1e-9)
    with pytest.raises(ValueError):
        trim.dac_shape([5e-3 - 1e-5 * c for c in range(16)])


#--- Nodesets from the run without the switch ------------------------------------------
NODES_LOG = """Circuit: trim
search_pin = 6.2e-03
nodes at search
xdut.xbias.pg = 7.2e-01
xdut.xbias.g3 = 3.6e-01
xdut.xbias.g = 4.6e-01
xdut.xlna.xls.l1#branch = 5.1e-03
n.xdut.xbias.xinvn0.nsg13_lv_nmos#gp = 1.6e-08
xdut.xdrv.net_10_95_21_11 = 3.3e+00
xdut.rxn = 0.0e+00
ant = 1.1e+00
nodes at hold
xdut.xbias.pg = 8.9e-01
"""


def test_node_voltages_keep_the_blocks_nets_only():
    # the DAC's unit gate g3, device nodes (#), the switch's port rxn and top-level nets are left out
    assert trim.node_voltages(NODES_LOG, "search") == {"xdut.xbias.pg": 0.72, "xdut.xbias.g": 0.46,
                                                       "xdut.xdrv.net_10_95_21_11": 3.3}
    assert trim.node_voltages(NODES_LOG, "hold") == {"xdut.xbias.pg": 0.89}


def test_node_voltages_missing_or_garbled_fail():
    with pytest.raises(ValueError, match="no node voltages at corner"):
        trim.node_voltages(NODES_LOG, "corner")
    with pytest.raises(ValueError):
        trim.node_voltages(NODES_LOG.replace("7.2e-01", "7.2e-O1"), "search")
    with pytest.raises(ValueError):
        trim.node_voltages(NODES_LOG.replace("8.9e-01", "nan"), "hold")
    with pytest.raises(ValueError, match="no node voltages at hold"):
        trim.node_voltages(NODES_LOG.replace("xdut.xbias.pg = 8.9e-01", "ant = 1.0"), "hold")


def test_switchless_top_drops_the_switch_alone(tmp_path):
    with open(trim.TOP) as f:
        whole = f.read().splitlines()
    with open(trim.switchless_top(str(tmp_path / "top.sp"))) as f:
        kept = f.read().splitlines()
    assert [line for line in whole if line not in kept] == [line for line in whole if line.startswith("Xsw ")]
    assert len(kept) == len(whole) - 1


def test_refused_readings_are_told_apart():
    # a mid-code reading under the bias block's own current is refused (exit 2), not a crash
    with pytest.raises(trim.TrimRefused):
        trim.trim_tool("1.0", "--iref-ua=50")
    with pytest.raises(RuntimeError):
        trim.production_code(lambda code: 1.0e-3, 50e-6)

#-------------------------------------------------------------------------------
# test_hbm.py  HBM tester calibration against JS-001
#-------------------------------------------------------------------------------
# JS-001 figures at 1000 V (ANSI/ESDA/JEDEC JS-001, waveform table): into a
# short, 0.67 A peak within 10 %, 2 to 10 ns rise, 130 to 170 ns decay, under
# 15 % ringing; into 500 ohm, 0.375 to 0.55 A peak and 5 to 25 ns rise.
import math
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
SOURCE = ROOT / "benches" / "hbm_source.sp"


def read_wrdata(path):
    """Read an ngspice wrdata file of one vector: columns time, value. Raises on missing or garbled data."""
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"no waveform file {path}")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as err:
        raise ValueError(f"garbled waveform file {path}: {err}") from err
    if data.shape[0] < 10 or data.shape[1] < 2:
        raise ValueError(f"waveform file {path} holds too few points or columns")
    return data[:, 0], data[:, 1]


def pulse_figures(t, i):
    """Peak (A), 10-90 % rise (s), decay to 36.8 % (s) and ringing (fraction) of a positive current pulse."""
    t = np.asarray(t, dtype=float)
    i = np.asarray(i, dtype=float)
    if t.ndim != 1 or t.shape != i.shape or t.size < 10:
        raise ValueError("time and current must be equal 1-D arrays of at least 10 points")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(i))):
        raise ValueError("waveform holds a non-finite value")
    if np.any(np.diff(t) <= 0):
        raise ValueError("time must increase")
    k = int(np.argmax(i))
    ip = i[k]
    if ip <= 0 or ip < 2 * abs(min(i.min(), 0.0)):
        raise ValueError("no positive pulse (wrong polarity?)")
    tp = t[k]

    def first_cross(level, lo, hi, rising):
        sel = np.arange(lo, hi)
        hit = sel[(i[sel] >= level) if rising else (i[sel] < level)]
        if hit.size == 0:
            raise ValueError(f"the pulse never crosses {level:g} A")
        j = int(hit[0])
        if j == 0:
            return t[0]
        # linear interpolation between the two samples around the crossing
        return t[j - 1] + (level - i[j - 1]) * (t[j] - t[j - 1]) / (i[j] - i[j - 1])

    t10 = first_cross(0.1 * ip, 0, k + 1, True)
    t90 = first_cross(0.9 * ip, 0, k + 1, True)
    t37 = first_cross(0.368 * ip, k, t.size, False)
    win = (t >= tp + 30e-9) & (t <= tp + 120e-9) & (i > 0)
    if np.count_nonzero(win) < 5:
        raise ValueError("the waveform does not reach 120 ns past its peak")
    slope, icpt = np.polyfit(t[win] - tp, np.log(i[win]), 1)
    after = t >= tp
    smooth = np.exp(icpt + slope * (t[after] - tp))
    ringing = max(0.0, float(np.max(i[after] - smooth)) / ip)
    return {"peak": ip, "rise": t90 - t10, "decay": t37 - tp, "ringing": ringing}


def run_network(tmp_path, rload):
    """Run hbm_source at 1 kV into rload (ohm) and return (t, i) of the load current."""
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed: the calibration cannot run")
    out = tmp_path / f"i_{rload:g}.txt"
    deck = tmp_path / f"cal_{rload:g}.sp"
    deck.write_text(
        f"hbm calibration into {rload:g} ohm\n"
        f".include {SOURCE}\n"
        "Xz out 0 hbm_source vzap=1000\n"
        "Vm out m 0\n"
        f"Rload m 0 {rload:g}\n"
        ".control\nset num_threads=1\n"
        "tran 0.02n 600n 0 0.1n uic\n"
        f"wrdata {out} i(Vm)\n"
        ".endc\n.end\n"
    )
    res = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, cwd=tmp_path, timeout=120)
    if res.returncode != 0 or "error" in res.stdout.lower():
        pytest.fail(f"ngspice failed on the calibration deck:\n{res.stdout[-2000:]}\n{res.stderr[-2000:]}")
    return read_wrdata(out)


# ---- the network against JS-001 ---------------------------------------------------------------------------

def test_short_meets_js001(tmp_path):
    f = pulse_figures(*run_network(tmp_path, 0.01))
    assert 0.603 <= f["peak"] <= 0.737, f
    assert f["peak"] == pytest.approx(0.670, rel=0.01), f      # the nominal peak, not only inside the window
    assert 2e-9 <= f["rise"] <= 10e-9, f
    assert 130e-9 <= f["decay"] <= 170e-9, f
    assert f["ringing"] < 0.15, f


def test_500_ohm_meets_js001(tmp_path):
    f = pulse_figures(*run_network(tmp_path, 500))
    assert 0.375 <= f["peak"] <= 0.55, f
    assert 5e-9 <= f["rise"] <= 25e-9, f


# ---- the measurement on known answers ---------------------------------------------------------------------

def ramp_then_exp(peak=0.67, t_rise=10e-9, tau=150e-9, t_end=800e-9, n=40001):
    """Linear ramp 0 -> peak over t_rise, then peak*exp(-(t-t_rise)/tau): rise 0.8*t_rise, decay tau*ln(1/0.368)."""
    t = np.linspace(0, t_end, n)
    i = np.where(t < t_rise, peak * t / t_rise, peak * np.exp(-(t - t_rise) / tau))
    return t, i


def test_known_pulse():
    f = pulse_figures(*ramp_then_exp())
    assert f["peak"] == pytest.approx(0.67, rel=1e-6)
    assert f["rise"] == pytest.approx(8e-9, rel=1e-3)                    # 0.9*10 - 0.1*10 ns
    assert f["decay"] == pytest.approx(150e-9 * math.log(1 / 0.368), rel=1e-3)
    assert f["ringing"] == pytest.approx(0.0, abs=1e-3)


def test_known_pulse_scales():
    """A factor of 2 in time or amplitude shows up as a factor of 2."""
    f = pulse_figures(*ramp_then_exp(peak=1.34, t_rise=5e-9, tau=75e-9))
    assert f["peak"] == pytest.approx(1.34, rel=1e-6)
    assert f["rise"] == pytest.approx(4e-9, rel=1e-3)
    assert f["decay"] == pytest.approx(75e-9 * math.log(1 / 0.368), rel=1e-3)


def test_known_ringing():
    """A 0.2 A spike on a 1.0 A peak: ringing 0.2 / 1.2 of the peak."""
    t, i = ramp_then_exp(peak=1.0)
    i = i + 0.2 * np.exp(-0.5 * ((t - 10e-9) / 0.5e-9) ** 2)
    f = pulse_figures(t, i)
    assert f["peak"] == pytest.approx(1.2, rel=1e-3)
    assert f["ringing"] == pytest.approx(0.2 / 1.2, rel=0.02)


def test_swapped_edge_is_not_a_pulse_shape():
    """The same pulse reversed in time: the fast edge is now the fall, the tail too short to fit."""
    t, i = ramp_then_exp()
    with pytest.raises(ValueError):
        pulse_figures(t, i[::-1])


def test_wrong_polarity_fails():
    t, i = ramp_then_exp()
    with pytest.raises(ValueError):
        pulse_figures(t, -i)


def test_garbled_input_fails(tmp_path):
    t, i = ramp_then_exp()
    i2 = i.copy()
    i2[100] = np.nan
    with pytest.raises(ValueError):
        pulse_figures(t, i2)
    with pytest.raises(ValueError):
        pulse_figures(t[:-1], i)
    with pytest.raises(ValueError):
        pulse_figures(t[::-1], i)
    bad = tmp_path / "bad.txt"
    bad.write_text("time current\n1e-9 abc\n")
    with pytest.raises(ValueError):
        read_wrdata(bad)
    short = tmp_path / "short.txt"
    short.write_text("0 0\n1e-9 0.1\n")
    with pytest.raises(ValueError):
        read_wrdata(short)


def test_missing_input_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        read_wrdata(tmp_path / "absent.txt")

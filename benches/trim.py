#!/usr/bin/env python3
#-------------------------------------------------------------------------------
# trim.py  LNA bias trim search and held-code error
#-------------------------------------------------------------------------------
# The code comes from the production trim script, fed two currents of the
# 27 C, 1.2 V search as a tester would read them, and is held at the corner.
# A second ngspice run of the same seed repeats the search point first, which
# proves that the mismatch sample is the same.
import math
import os
import random
import subprocess
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, HERE)
sys.path.insert(0, os.path.dirname(HERE))
from spicerun import parse_figures, run  # noqa: E402
from model import trim as law  # noqa: E402

TRIM_TOOL = os.path.join(os.path.dirname(HERE), "tools", "trim.py")

TARGET_A        = law.TARGET_A
IREF_A          = law.IREF_A      # bench reference current, flat in temperature
REF_SPREAD      = law.REF_SPREAD
N_CODES         = law.N_CODES
MID_CODE        = law.MID_CODE
REF_RESISTANCE  = "10meg"         # the reference's output resistance
SEARCH_TEMP_C   = 27.0
SEARCH_VDD_V    = 1.2
SAME_SAMPLE_TOL = 1e-6            # relative: the hold run's repeat of the search point must agree this closely


def ref_current(seed):
    """IREF = 50 uA * (1 + u), u uniform in [-5 %, +5 %] from the sample's seed."""
    u = random.Random(int(seed)).uniform(-REF_SPREAD, REF_SPREAD)
    return IREF_A * (1.0 + u)


def given_ref_current(text):
    """A reference set by the run's iref_ua parameter, in A; it must lie within the reference's spread."""
    try:
        iref = float(text) * 1e-6
    except ValueError:
        raise ValueError(f"iref_ua {text!r} is not a number") from None
    if not (math.isfinite(iref) and abs(iref / IREF_A - 1.0) <= REF_SPREAD + 1e-9):
        raise ValueError(f"iref_ua {text!r} lies outside {IREF_A * 1e6:g} uA +-{REF_SPREAD * 100:g} %")
    return iref


def pick_code(currents, target):
    """Code whose current is nearest the target; a tie goes to the lower code. currents: {code: amps}."""
    if not currents:
        raise ValueError("no currents to search")
    for c, i in currents.items():
        if not (isinstance(i, float) and math.isfinite(i)):
            raise ValueError(f"code {c}: current {i!r} is not a number")
    return min(sorted(currents), key=lambda c: abs(currents[c] - target))


def err_pct(current, target):
    """|I - target| / target * 100."""
    if not (math.isfinite(current) and target > 0):
        raise ValueError(f"bad current {current!r} or target {target!r}")
    return abs(current - target) / target * 100.0


def deck(header, netlist, iref, points):
    """ngspice deck: lna + bias at DC; points = [(tag, code, temp_c, vdd_v)], each printed as 'tag = I_lna'."""
    lines = [
        "trim: LNA supply current against the trim code",
        f".include {header}",
        f".include {netlist}",
        ".param code=8 vsup=1.2",
        f"Iref 0 IREF {iref:.6e}",
        f"Rref IREF 0 {REF_RESISTANCE}",
        "Vddl VDDL 0 {vsup}",
        "Vddb VDDB 0 {vsup}",
        "Vt0 T0 0 {vsup*(code-2*floor(code/2))}",
        "Vt1 T1 0 {vsup*(floor(code/2)-2*floor(code/4))}",
        "Vt2 T2 0 {vsup*(floor(code/4)-2*floor(code/8))}",
        "Vt3 T3 0 {vsup*floor(code/8)}",
        "Xb IREF T0 T1 T2 T3 VBIAS VCAS VDDB 0 bias",
        "Xl RXN OUT VBIAS VCAS VDDL 0 lna",
        "Rin RXN 0 50",
        ".control",
    ]
    for tag, code, temp, vdd in points:
        lines += [
            f"alterparam code={code}",
            f"alterparam vsup={vdd}",
            "reset",
            f"option temp={temp}",
            "op",
            f"let {tag} = -i(Vddl)",
            f"print {tag}",
        ]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def trim_tool(*readings):
    """tools/trim.py called once for one reading, as on a tester; its 'name = value' lines."""
    result = subprocess.run([sys.executable, TRIM_TOOL, *readings], capture_output=True, text=True, timeout=60)
    if result.returncode != 0:
        raise RuntimeError(f"tools/trim.py {' '.join(readings)}: exit {result.returncode}: {result.stderr.strip()}")
    return result.stdout


def production_code(currents):
    """The code that tools/trim.py gives from the mid-code current and one more at the code it asks for."""
    mid = f"{currents[MID_CODE] * 1e3:.6f}"
    first = parse_figures(trim_tool(mid), ["read_code"])["read_code"]
    if first != int(first) or not 0 <= first < N_CODES:
        raise RuntimeError(f"tools/trim.py asked for code {first}")
    first = int(first)
    code = parse_figures(trim_tool(mid, str(first), f"{currents[first] * 1e3:.6f}"), ["code"])["code"]
    if code != int(code) or not 0 <= code < N_CODES:
        raise RuntimeError(f"tools/trim.py gave code {code}")
    return int(code), first


def dac_shape(currents):
    """The DAC's span over the law's, minus 1, and each bit's weight in units of a span of sum(BIT_UNITS)."""
    span = currents[N_CODES - 1] - currents[0]
    if span <= 0:
        raise ValueError("the DAC does not rise from code 0 to the top code")
    law_span = law.relative_current(N_CODES - 1) - law.relative_current(0)
    weights = [(currents[1 << k] - currents[0]) / span * sum(law.BIT_UNITS) for k in range(len(law.BIT_UNITS))]
    return span / currents[MID_CODE] / law_span - 1.0, weights


def main():
    env = os.environ
    header, netlist, workdir = env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"], env["SIGNOFF_DIR"]
    temp, vdd, seed = float(env["SIGNOFF_TEMP"]), float(env["SIGNOFF_VDD"]), env.get("SIGNOFF_SEED", "")
    for f in (header, netlist):
        if not os.path.isfile(f):
            raise RuntimeError(f"missing {f}")

    # a run with no mismatch sample takes the reference at its nominal value
    if env.get("SIGNOFF_IREF_UA", "").strip():
        iref = given_ref_current(env["SIGNOFF_IREF_UA"])
    else:
        iref = ref_current(int(seed)) if seed.strip() else IREF_A

    # every code at the search point; code 0 again after 15 resets: same sample
    pts = [(f"isearch{c}", c, SEARCH_TEMP_C, SEARCH_VDD_V) for c in range(N_CODES)]
    pts.append(("iagain0", 0, SEARCH_TEMP_C, SEARCH_VDD_V))
    log = run(workdir, "search", deck(header, netlist, iref, pts))
    fig = parse_figures(log, [p[0] for p in pts])
    currents = {c: fig[f"isearch{c}"] for c in range(N_CODES)}
    if abs(fig["iagain0"] - currents[0]) / currents[0] > SAME_SAMPLE_TOL:
        raise RuntimeError(f"reset changed the sample: {fig['iagain0']} vs {currents[0]}")

    # production code from two readings; the full search beside it
    code, code_read = production_code(currents)
    aim = law.aimed_target(TARGET_A)
    code_search = pick_code(currents, aim)

    pts = [("irepeat", code, SEARCH_TEMP_C, SEARCH_VDD_V),
           ("iheld", code, temp, vdd),
           ("iheldsearch", code_search, temp, vdd),
           ("imid", MID_CODE, temp, vdd)]
    log = run(workdir, "hold", deck(header, netlist, iref, pts))
    fig = parse_figures(log, [p[0] for p in pts])
    same = abs(fig["irepeat"] - currents[code]) / currents[code]
    if same > SAME_SAMPLE_TOL:
        raise RuntimeError(f"hold run is not the search's sample: {fig['irepeat']} vs {currents[code]}")

    # what the model draws: mid-code ratio, span, bit weights and drift
    step_err, weights = dac_shape([currents[c] for c in range(N_CODES)])
    print(f"iref_ua = {iref * 1e6:.4f}")
    print(f"i_mid_ma = {currents[MID_CODE] * 1e3:.5f}")
    print(f"i_mid_nominal_ma = {currents[MID_CODE] * IREF_A / iref * 1e3:.5f}")
    print(f"i_read_ma = {currents[code_read] * 1e3:.5f}")
    print(f"i_search_ma = {currents[code] * 1e3:.5f}")
    print(f"i_held_ma = {fig['iheld'] * 1e3:.5f}")
    print(f"same_sample_rel = {same:.3e}")
    print(f"step_pct = {(currents[N_CODES - 1] - currents[0]) / (N_CODES - 1) / currents[MID_CODE] * 100:.4f}")
    print(f"step_err_pct = {step_err * 100:.4f}")
    for k, weight in enumerate(weights):
        print(f"bit{k}_units = {weight:.5f}")
    print(f"drift_pct = {(fig['iheld'] / currents[code] - 1.0) * 100:.4f}")
    print(f"err_27_pct = {err_pct(currents[code], TARGET_A):.4f}")
    print(f"err_27_search_pct = {err_pct(currents[code_search], TARGET_A):.4f}")
    print(f"err_pct = {err_pct(fig['iheld'], TARGET_A):.4f}")
    print(f"err_search_pct = {err_pct(fig['iheldsearch'], TARGET_A):.4f}")
    print(f"pre_err_pct = {err_pct(fig['imid'], TARGET_A):.4f}")
    print(f"code_read = {code_read}")
    print(f"code = {code}")
    print(f"code_search = {code_search}")
    print(f"dnl_lsb = {law.dnl_lsb([currents[c] for c in range(N_CODES)]):.4f}")


if __name__ == "__main__":
    try:
        main()
    except Exception as e:  # any failure: say why, exit non-zero
        print(f"trim: FAILED: {e}", file=sys.stderr)
        sys.exit(1)

#!/usr/bin/env python3
#-------------------------------------------------------------------------------
# trim.py  LNA bias trim search and held-code error
#-------------------------------------------------------------------------------
# The code comes from one current at the mid code (27 C, 1.2 V) through the
# production trim script, and is held at the corner. A second ngspice run of
# the same seed repeats the search point first, which proves that the
# mismatch sample is the same.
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


def production_code(i_mid):
    """The code that tools/trim.py gives for one current at the mid code, as on a tester."""
    result = subprocess.run([sys.executable, TRIM_TOOL, f"{i_mid * 1e3:.6f}"], capture_output=True, text=True,
                            timeout=60)
    if result.returncode != 0:
        raise RuntimeError(f"tools/trim.py: exit {result.returncode}: {result.stderr.strip()}")
    code = parse_figures(result.stdout, ["code"])["code"]
    if code != int(code) or not 0 <= code < N_CODES:
        raise RuntimeError(f"tools/trim.py gave code {code}")
    return int(code)


def main():
    env = os.environ
    header, netlist, workdir = env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"], env["SIGNOFF_DIR"]
    temp, vdd, seed = float(env["SIGNOFF_TEMP"]), float(env["SIGNOFF_VDD"]), env.get("SIGNOFF_SEED", "")
    for f in (header, netlist):
        if not os.path.isfile(f):
            raise RuntimeError(f"missing {f}")

    # a run with no mismatch sample takes the reference at its nominal value
    iref = ref_current(int(seed)) if seed.strip() else IREF_A

    # every code at the search point; code 0 again after 15 resets: same sample
    pts = [(f"isearch{c}", c, SEARCH_TEMP_C, SEARCH_VDD_V) for c in range(N_CODES)]
    pts.append(("iagain0", 0, SEARCH_TEMP_C, SEARCH_VDD_V))
    log = run(workdir, "search", deck(header, netlist, iref, pts))
    fig = parse_figures(log, [p[0] for p in pts])
    currents = {c: fig[f"isearch{c}"] for c in range(N_CODES)}
    if abs(fig["iagain0"] - currents[0]) / currents[0] > SAME_SAMPLE_TOL:
        raise RuntimeError(f"reset changed the sample: {fig['iagain0']} vs {currents[0]}")

    # production code from the mid code alone; the full search beside it
    code = production_code(currents[MID_CODE])
    code_search = pick_code(currents, TARGET_A)

    pts = [("irepeat", code, SEARCH_TEMP_C, SEARCH_VDD_V),
           ("iheld", code, temp, vdd),
           ("iheldsearch", code_search, temp, vdd),
           ("imid", MID_CODE, temp, vdd)]
    log = run(workdir, "hold", deck(header, netlist, iref, pts))
    fig = parse_figures(log, [p[0] for p in pts])
    same = abs(fig["irepeat"] - currents[code]) / currents[code]
    if same > SAME_SAMPLE_TOL:
        raise RuntimeError(f"hold run is not the search's sample: {fig['irepeat']} vs {currents[code]}")

    print(f"iref_ua = {iref * 1e6:.4f}")
    print(f"i_mid_ma = {currents[MID_CODE] * 1e3:.5f}")
    print(f"i_search_ma = {currents[code] * 1e3:.5f}")
    print(f"i_held_ma = {fig['iheld'] * 1e3:.5f}")
    print(f"same_sample_rel = {same:.3e}")
    print(f"err_pct = {err_pct(fig['iheld'], TARGET_A):.4f}")
    print(f"err_search_pct = {err_pct(fig['iheldsearch'], TARGET_A):.4f}")
    print(f"pre_err_pct = {err_pct(fig['imid'], TARGET_A):.4f}")
    print(f"code = {code}")
    print(f"code_search = {code_search}")
    print(f"dnl_lsb = {law.dnl_lsb([currents[c] for c in range(N_CODES)]):.4f}")


if __name__ == "__main__":
    try:
        main()
    except Exception as e:  # any failure: say why, exit non-zero
        print(f"trim: FAILED: {e}", file=sys.stderr)
        sys.exit(1)

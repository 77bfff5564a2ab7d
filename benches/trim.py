#!/usr/bin/env python3
#-------------------------------------------------------------------------------
# trim.py  LNA bias trim search and held-code error
#-------------------------------------------------------------------------------
# Search at 27 C and 1.2 V over the 16 codes, then hold the code at the corner.
# A second ngspice run of the same seed repeats the search point first, which
# proves that the mismatch sample is the same.
import math
import os
import random
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from spicerun import parse_figures, run  # noqa: E402

TARGET_A = 5.0e-3        # the LNA's design current
IREF_A = 50e-6           # bench reference current, flat in temperature
REF_RESISTANCE = "10meg"   # the reference's output resistance
REF_SPREAD = 0.05        # the reference's accuracy: +-5 %, uniform
SEARCH_TEMP_C = 27.0
SEARCH_VDD_V = 1.2
N_CODES = 16
MID_CODE = 8             # TRIM3..0 = 1000: the untrimmed code
SAME_SAMPLE_TOL = 1e-6   # relative: the hold run's repeat of the search point must agree this closely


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


def main():
    env = os.environ
    header, netlist, workdir = env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"], env["SIGNOFF_DIR"]
    temp, vdd, seed = float(env["SIGNOFF_TEMP"]), float(env["SIGNOFF_VDD"]), int(env["SIGNOFF_SEED"])
    for f in (header, netlist):
        if not os.path.isfile(f):
            raise RuntimeError(f"missing {f}")
    iref = ref_current(seed)

    pts = [(f"isearch{c}", c, SEARCH_TEMP_C, SEARCH_VDD_V) for c in range(N_CODES)]
    pts.append(("iagain0", 0, SEARCH_TEMP_C, SEARCH_VDD_V))  # code 0 again after 15 resets: same sample
    log = run(workdir, "search", deck(header, netlist, iref, pts))
    fig = parse_figures(log, [p[0] for p in pts])
    currents = {c: fig[f"isearch{c}"] for c in range(N_CODES)}
    if abs(fig["iagain0"] - currents[0]) / currents[0] > SAME_SAMPLE_TOL:
        raise RuntimeError(f"reset changed the sample: {fig['iagain0']} vs {currents[0]}")
    code = pick_code(currents, TARGET_A)

    pts = [("irepeat", code, SEARCH_TEMP_C, SEARCH_VDD_V),
           ("iheld", code, temp, vdd),
           ("imid", MID_CODE, temp, vdd)]
    log = run(workdir, "hold", deck(header, netlist, iref, pts))
    fig = parse_figures(log, [p[0] for p in pts])
    same = abs(fig["irepeat"] - currents[code]) / currents[code]
    if same > SAME_SAMPLE_TOL:
        raise RuntimeError(f"hold run is not the search's sample: {fig['irepeat']} vs {currents[code]}")

    print(f"iref_ua = {iref * 1e6:.4f}")
    print(f"i_search_ma = {currents[code] * 1e3:.5f}")
    print(f"i_held_ma = {fig['iheld'] * 1e3:.5f}")
    print(f"same_sample_rel = {same:.3e}")
    print(f"err_pct = {err_pct(fig['iheld'], TARGET_A):.4f}")
    print(f"pre_err_pct = {err_pct(fig['imid'], TARGET_A):.4f}")
    print(f"code = {code}")


if __name__ == "__main__":
    try:
        main()
    except Exception as e:  # any failure: say why, exit non-zero
        print(f"trim: FAILED: {e}", file=sys.stderr)
        sys.exit(1)

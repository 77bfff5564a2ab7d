#!/usr/bin/env python3
#-------------------------------------------------------------------------------
# trim.py  LNA bias trim search and held-code error
#-------------------------------------------------------------------------------
# The whole front end in RX, read at its VDD pin as a tester reads it. The code
# comes from the production trim script, fed two pin currents of the 27 C, 1.2 V
# search, and is held at the corner, where the LNA's own current through its
# source coil is judged.
import math
import os
import random
import re
import subprocess
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, HERE)
sys.path.insert(0, os.path.dirname(HERE))
from spicerun import parse_figures, run  # noqa: E402
from model import trim as law  # noqa: E402

ROOT       = os.path.dirname(HERE)
TRIM_TOOL  = os.path.join(ROOT, "tools", "trim.py")
TOP        = os.path.join(ROOT, "ip", "switchguard.sp")
MIXER_LOAD = os.path.join(ROOT, "benches", "mixer_load.sp")
LNA_PROBE  = "l.xdut.xlna.xls.l1#branch"    # M1's source current, the LNA's own
NODE_LINE  = re.compile(r"^\s*(\S+)\s*=\s*(\S+)\s*$")

# Newton finds the bias loop, the logic and the drivers only from near their
# levels: from zero, each point of the whole front end takes gmin stepping at
# about 4 s. The front end without its switch, which costs most of a point, is
# solved first at both conditions, and the levels inside its blocks are the
# nodesets of the whole front end's runs. The DAC's own nodes follow the code
# and are left out: a unit gate set at the wrong level cost as much as none.
SWITCH       = "Xsw"
NODESET_NETS = ("xdut.xbias.", "xdut.xlna.", "xdut.xctl.", "xdut.xdrv.", "xdut.xtrig.", "xdut.xclamp.",
                "xdut.en_", "xdut.g_", "xdut.esd", "xdut.vbias", "xdut.vcas")
NODESET_SKIP = re.compile(r"^xdut\.xbias\.(g|off|n)[0-3]$")

# Each run prints these devices' drawn threshold shifts: equal shifts show one mismatch sample.
DRAWN = ("n.xdut.xlna.xm1a.nsg13_lv_nmos", "n.xdut.xbias.xm1r1.nsg13_lv_nmos",
         "n.xdut.xbias.xmn0.nsg13_lv_nmos", "n.xdut.xbias.xmpo.nsg13_lv_pmos")
DRAWN_NAMES = [f"drawn{k}" for k in range(len(DRAWN))]

TARGET_A        = law.TARGET_A
IREF_A          = law.IREF_A      # bench reference current, flat in temperature
REF_SPREAD      = law.REF_SPREAD
N_CODES         = law.N_CODES
MID_CODE        = law.MID_CODE
REF_RESISTANCE  = "10meg"         # the reference's output resistance
SEARCH_TEMP_C   = 27.0
SEARCH_VDD_V    = 1.2
SEARCH_VDDH_V   = 3.3
SAME_SAMPLE_TOL = 1e-9            # V: every run's drawn threshold shifts must agree this closely
FULL_SEARCH     = "TRIM_FULL"     # 1: every code at the search point in a mismatch sample too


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


def switchless_top(path):
    """The top cell without the switch, for the nodeset run."""
    with open(TOP) as f:
        lines = f.read().splitlines()
    kept = [line for line in lines if not line.split()[:1] == [SWITCH]]
    if len(kept) != len(lines) - 1:
        raise RuntimeError(f"{TOP}: no single instance {SWITCH}")
    with open(path, "w") as f:
        f.write("\n".join(kept) + "\n")
    return path


def deck(header, netlist, top, iref, points, nodesets=None):
    """The front end at DC in RX; points = [(tag, code, temp_c, vdd_v, vddh_v)], each printed as
    'tag_pin = VDD pin current' and 'tag = LNA current', then every node if there are no nodesets."""
    lines = [
        "trim: VDD pin and LNA current against the trim code",
        f".include {header}",
        f".include {netlist}",
        f".include {top}",
        "Xdut ANT TXIN LNA_OUT RX_SEL T0 T1 T2 T3 IREF VDD VDDH 0 switchguard",
        f"Vdd VDD 0 {SEARCH_VDD_V}",
        f"Vddh VDDH 0 {SEARCH_VDDH_V}",
        f"Iref 0 IREF {iref:.6e}",
        f"Rref IREF 0 {REF_RESISTANCE}",
        f"Vsel sel 0 {SEARCH_VDD_V}",
        "Rsel sel RX_SEL 1k",
        *[f"Vt{k} t{k}s 0 0\nRt{k} t{k}s T{k} 1k" for k in range(4)],
        "Rport p 0 50",
        "Cboard p ANT 100p",
        "Rtxp TXIN 0 50",
        f".include {MIXER_LOAD}",
        *[f".nodeset v({node})={value:.6e}" for node, value in sorted((nodesets or {}).items())],
        ".control",
    ]
    for tag, code, temp, vdd, vddh in points:
        lines += [f"alter vt{k} dc={vdd * ((code >> k) & 1)}" for k in range(4)]
        lines += [
            f"alter vdd dc={vdd}",
            f"alter vsel dc={vdd}",
            f"alter vddh dc={vddh}",
            f"option temp={temp}",
            "op",
            f"let {tag}_pin = -i(Vdd)",
            f"let {tag} = {LNA_PROBE}",
            f"print {tag}_pin {tag}",
        ]
        if nodesets is None:
            lines += [f"echo nodes at {tag}", "print all"]
    for k, device in enumerate(DRAWN):
        lines += [f"let drawn{k} = @{device}[delvto]", f"print drawn{k}"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def node_voltages(log, tag):
    """{node: volts} of the nets to be set, printed after the point tag of a nodeset run."""
    marker = f"nodes at {tag}"
    lines = log.splitlines()
    if marker not in (line.strip() for line in lines):
        raise ValueError(f"no node voltages at {tag}")
    start = [line.strip() for line in lines].index(marker) + 1
    found = {}
    for line in lines[start:]:
        match = NODE_LINE.match(line)
        if not match:
            if found:
                break
            continue
        name = match.group(1)
        if name.startswith(NODESET_NETS) and "#" not in name and not NODESET_SKIP.match(name):
            found[name] = float(match.group(2))
            if not math.isfinite(found[name]):
                raise ValueError(f"node {name} at {tag}: {match.group(2)}")
    if not found:
        raise ValueError(f"no node voltages at {tag}")
    return found


class TrimRefused(RuntimeError):
    """tools/trim.py refused the part's readings (exit 2), as it would on a tester."""


def trim_tool(*readings):
    """tools/trim.py called once for one reading, as on a tester; its 'name = value' lines."""
    result = subprocess.run([sys.executable, TRIM_TOOL, *readings], capture_output=True, text=True, timeout=60)
    if result.returncode == 2:
        raise TrimRefused(f"tools/trim.py {' '.join(readings)}: {result.stderr.strip()}")
    if result.returncode != 0:
        raise RuntimeError(f"tools/trim.py {' '.join(readings)}: exit {result.returncode}: {result.stderr.strip()}")
    return result.stdout


def production_code(read, iref):
    """The code that tools/trim.py gives from the mid-code reading and one more at the code it asks for.

    read(code) is the VDD pin current that the tester reads at a code, and iref the IREF pin's current.
    """
    mid = f"{read(MID_CODE) * 1e3:.6f}"
    ref = f"--iref-ua={iref * 1e6:.4f}"
    first = parse_figures(trim_tool(mid, ref), ["read_code"])["read_code"]
    if first != int(first) or not 0 <= first < N_CODES:
        raise RuntimeError(f"tools/trim.py asked for code {first}")
    first = int(first)
    code = parse_figures(trim_tool(mid, str(first), f"{read(first) * 1e3:.6f}", ref), ["code"])["code"]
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
    vddh = float(env["SIGNOFF_VDDH"])
    for f in (header, netlist):
        if not os.path.isfile(f):
            raise RuntimeError(f"missing {f}")

    # a run with no mismatch sample takes the reference at its nominal value
    if env.get("SIGNOFF_IREF_UA", "").strip():
        iref = given_ref_current(env["SIGNOFF_IREF_UA"])
    else:
        iref = ref_current(int(seed)) if seed.strip() else IREF_A

    # the front end without its switch at both conditions, for the nodesets
    search = (SEARCH_TEMP_C, SEARCH_VDD_V, SEARCH_VDDH_V)
    hold = (temp, vdd, vddh)
    conditions = [("search", MID_CODE, *search), ("hold", MID_CODE, *hold)]
    top = switchless_top(os.path.join(workdir, "switchless_top.sp"))
    log = run(workdir, "nodes", deck(header, netlist, top, iref, conditions))
    levels = {tag: node_voltages(log, tag) for tag, *_ in conditions}

    drawn = []

    def measure(name, points, nodesets):
        """(VDD pin, LNA) currents of the whole front end at each (code, temp, vdd, vddh) point."""
        tagged = [(f"{name}{k}", *point) for k, point in enumerate(points)]
        log = run(workdir, name, deck(header, netlist, TOP, iref, tagged, nodesets))
        fig = parse_figures(log, [t[0] + end for t in tagged for end in ("", "_pin")] + DRAWN_NAMES)
        drawn.append([fig[name] for name in DRAWN_NAMES])
        return {tuple(point): (fig[f"{tag}_pin"], fig[tag]) for tag, *point in tagged}

    # every code at the search point in a run without mismatch, or when asked; else the codes read
    full = not seed.strip() or env.get(FULL_SEARCH, "").strip() == "1"
    codes = range(N_CODES) if full else [MID_CODE]
    searched = {point[0]: value for point, value in measure("isearch", [(c, *search) for c in codes],
                                                            levels["search"]).items()}

    def pin_current(code):
        if code not in searched:
            searched.update({code: measure(f"iread{code}_", [(code, *search)], levels["search"])[(code, *search)]})
        return searched[code][0]

    # a part that the script refuses has no code and no error after trim, so trim_error finds no
    # value and fails; its DAC's figures still stand
    try:
        code, code_read = production_code(pin_current, iref)
    except TrimRefused as refusal:
        print(f"iref_ua = {iref * 1e6:.4f}")
        if full:
            print(f"dnl_lsb = {law.dnl_lsb([searched[c][1] for c in range(N_CODES)]):.4f}")
        print("trim_refused = 1")
        print(f"trim: {refusal}", file=sys.stderr)
        return
    aim = law.aimed_target(TARGET_A)
    code_search = pick_code({c: value[1] for c, value in searched.items()}, aim) if full else code

    # the code held at the corner, the mid code beside it
    points = [(code, *hold), (MID_CODE, *hold)]
    if code_search != code:
        points.append((code_search, *hold))
    if code not in searched:
        points.append((code, *search))
    held = measure("ihold", points, levels["hold"])
    if code not in searched:
        searched[code] = held[(code, *search)]
    same = max(abs(a - b) for shifts in drawn[1:] for a, b in zip(shifts, drawn[0]))
    if same > SAME_SAMPLE_TOL:
        raise RuntimeError(f"the runs are not one mismatch sample: threshold shifts differ by {same:.3e} V")

    currents = {c: value[1] for c, value in searched.items()}
    i_held = held[(code, *hold)][1]
    print(f"iref_ua = {iref * 1e6:.4f}")
    print(f"i_mid_ma = {currents[MID_CODE] * 1e3:.5f}")
    print(f"i_pin_mid_ma = {searched[MID_CODE][0] * 1e3:.5f}")
    print(f"i_pin_read_ma = {searched[code_read][0] * 1e3:.5f}")
    print(f"i_mid_nominal_ma = {currents[MID_CODE] * IREF_A / iref * 1e3:.5f}")
    bias = searched[MID_CODE][0] - currents[MID_CODE]
    print(f"bias_err_pct = {(bias / law.bias_current(MID_CODE, iref) - 1) * 100:.4f}")
    print(f"i_read_ma = {currents[code_read] * 1e3:.5f}")
    print(f"i_search_ma = {currents[code] * 1e3:.5f}")
    print(f"i_held_ma = {i_held * 1e3:.5f}")
    print(f"same_sample_v = {same:.3e}")
    print(f"drift_pct = {(i_held / currents[code] - 1.0) * 100:.4f}")
    print(f"err_27_pct = {err_pct(currents[code], TARGET_A):.4f}")
    print(f"err_pct = {err_pct(i_held, TARGET_A):.4f}")
    print(f"pre_err_pct = {err_pct(held[(MID_CODE, *hold)][1], TARGET_A):.4f}")
    print(f"code_read = {code_read}")
    print(f"code = {code}")

    # the DAC's shape and the full search, which the model draws from
    if full:
        step_err, weights = dac_shape([currents[c] for c in range(N_CODES)])
        print(f"step_pct = {(currents[N_CODES - 1] - currents[0]) / (N_CODES - 1) / currents[MID_CODE] * 100:.4f}")
        print(f"step_err_pct = {step_err * 100:.4f}")
        for k, weight in enumerate(weights):
            print(f"bit{k}_units = {weight:.5f}")
        print(f"err_27_search_pct = {err_pct(currents[code_search], TARGET_A):.4f}")
        print(f"err_search_pct = {err_pct(held[(code_search, *hold)][1], TARGET_A):.4f}")
        print(f"code_search = {code_search}")
        print(f"dnl_lsb = {law.dnl_lsb([currents[c] for c in range(N_CODES)]):.4f}")

if __name__ == "__main__":
    try:
        main()
    except Exception as e:  # any failure: say why, exit non-zero
        print(f"trim: FAILED: {e}", file=sys.stderr)
        sys.exit(1)

#!/usr/bin/env python3
#-------------------------------------------------------------------------------
# loop.py  Phase margin of the bias replica loop
#-------------------------------------------------------------------------------
import cmath
import math
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from spicerun import run  # noqa: E402

CODES = (0, 15)
IREF_A = 50e-6
REF_RESISTANCE = "10meg"
REPLICA = "XM1r"                  # the replica's instances: XM1r, or XM1r1, XM1r2, ...
BREAK_NODE = "VBIAS"
F_START, F_STOP, POINTS_PER_DECADE = 1e3, 10e9, 40


# Tian's probe sits between the VBIAS node (driven by Msh and Cb) and the
# replica's gates. The loop closes inside the bias block, so the probe goes into
# a copy of the block's netlist, never into the block itself.
def is_replica(name):
    """XM1r itself or XM1r followed by an instance number."""
    return name == REPLICA or (name.startswith(REPLICA) and name[len(REPLICA):].isdigit())


def probed_bias(netlist_text):
    """Copy of the bias subcircuit with every replica gate on node gp and the probe inside."""
    lines = netlist_text.splitlines()
    start = [i for i, line in enumerate(lines) if line.lower().startswith(".subckt bias ")]
    if len(start) != 1:
        raise ValueError("the netlist holds no single .subckt bias")
    end = next((i for i in range(start[0], len(lines)) if lines[i].lower().startswith(".ends")), None)
    if end is None:
        raise ValueError("the bias subcircuit has no .ends")

    body = lines[start[0] + 1:end]
    replicas = [i for i, line in enumerate(body) if line.split()[:1] and is_replica(line.split()[0])]
    if not replicas:
        raise ValueError(f"the bias subcircuit holds no line of {REPLICA}")
    for i in replicas:
        tokens = body[i].split()
        if tokens[2] != BREAK_NODE:
            raise ValueError(f"{tokens[0]}'s gate is {tokens[2]}, not {BREAK_NODE}")
        tokens[2] = "gp"
        body[i] = " ".join(tokens)

    header = lines[start[0]].split()
    header[1] = "bias_probed"
    probe = ["Vpr gp VBIAS dc 0 ac {pv}", "Ipr 0 gp dc 0 ac {pi}"]
    return "\n".join([" ".join(header)] + body + probe + [".ends bias_probed"])


def deck(header, netlist_text, code, vdd, out):
    bits = [(code >> k) & 1 for k in range(4)]
    return "\n".join([
        "loop: bias replica loop gain by Tian's method",
        f".include {header}",
        netlist_text,
        probed_bias(netlist_text),
        ".param pv=1 pi=0",
        f"Vdd VDD 0 {vdd}",
        f"Iref VDD IREF {IREF_A:.6e}",
        f"Rref IREF 0 {REF_RESISTANCE}",
        *[f"Vt{k} T{k} 0 {vdd * bit}" for k, bit in enumerate(bits)],
        "Xb IREF T0 T1 T2 T3 VBIAS VCAS VDD 0 bias_probed",
        "Xl RXN OUT VBIAS VCAS VDD 0 lna",
        "Rin RXN 0 50",
        ".control",
        "op",
        f"ac dec {POINTS_PER_DECADE} {F_START} {F_STOP}",
        "let vx1 = v(xb.gp)",
        "let iv1 = i(v.xb.vpr)",
        "alterparam pv=0",
        "alterparam pi=1",
        "reset",
        "op",
        f"ac dec {POINTS_PER_DECADE} {F_START} {F_STOP}",
        "let vx2 = v(xb.gp)",
        "let iv2 = i(v.xb.vpr)",
        "let t = -1/(1 - 1/(2*(ac1.iv1*vx2 - ac1.vx1*iv2) + ac1.vx1 + iv2))",
        f"wrdata {out} t",
        ".endc",
        ".end",
        "",
    ])


def read_loop_gain(path):
    """Frequencies and complex loop gain from an ngspice wrdata file of one complex vector."""
    if not os.path.isfile(path):
        raise ValueError(f"no loop-gain file {path}")
    freqs, gains = [], []
    with open(path) as f:
        for line in f:
            fields = line.split()
            if not fields:
                continue
            try:
                freq, real, imag = (float(x) for x in fields[:3])
            except ValueError:
                raise ValueError(f"garbled line in {path}: {line.strip()!r}") from None
            if len(fields) != 3 or not all(math.isfinite(x) for x in (freq, real, imag)):
                raise ValueError(f"garbled line in {path}: {line.strip()!r}")
            freqs.append(freq)
            gains.append(complex(real, imag))
    if len(freqs) < 2:
        raise ValueError(f"{path} holds fewer than two points")
    return freqs, gains


def phase_margin(freqs, gains):
    """180 deg plus the loop gain's unwrapped phase where |T| first falls through 1, and that frequency.

    The phase is unwrapped from the lowest frequency, where a stable negative-feedback
    loop has |T| > 1 and a phase near 0; the crossing is interpolated in log |T|
    against log f."""
    if abs(gains[0]) <= 1:
        raise ValueError(f"|T| = {abs(gains[0]):.3g} at the lowest frequency: no crossing to find")
    phase = [math.degrees(cmath.phase(gains[0]))]
    for g in gains[1:]:
        step = math.degrees(cmath.phase(g)) - phase[-1]
        phase.append(phase[-1] + step - 360 * round(step / 360))

    for k in range(1, len(freqs)):
        if abs(gains[k]) <= 1 < abs(gains[k - 1]):
            m0, m1 = math.log(abs(gains[k - 1])), math.log(abs(gains[k]))
            x = m0 / (m0 - m1)
            crossing = math.exp(math.log(freqs[k - 1]) + x * (math.log(freqs[k]) - math.log(freqs[k - 1])))
            return 180 + phase[k - 1] + x * (phase[k] - phase[k - 1]), crossing
    raise ValueError("|T| never falls through 1 in the sweep")


def least_margin(margins):
    """The least phase margin over the trim codes."""
    if not margins:
        raise ValueError("no phase margins")
    return min(margins.values())


def main():
    env = os.environ
    header, netlist, workdir = env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"], env["SIGNOFF_DIR"]
    vdd = float(env["SIGNOFF_VDD"])
    for path in (header, netlist):
        if not os.path.isfile(path):
            raise RuntimeError(f"missing {path}")
    with open(netlist) as f:
        netlist_text = f.read()

    margins = {}
    for code in CODES:
        out = os.path.join(workdir, f"loop_code{code}.txt")
        run(workdir, f"loop_code{code}", deck(header, netlist_text, code, vdd, out))
        margins[code], crossing = phase_margin(*read_loop_gain(out))
        print(f"pm_code{code}_deg = {margins[code]:.2f}")
        print(f"crossover_code{code}_mhz = {crossing / 1e6:.2f}")
    print(f"pm_deg = {least_margin(margins):.2f}")


if __name__ == "__main__":
    try:
        main()
    except Exception as e:
        print(f"loop: FAILED: {e}", file=sys.stderr)
        sys.exit(1)

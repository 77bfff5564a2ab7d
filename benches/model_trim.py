#-------------------------------------------------------------------------------
# model_trim.py  Trim block runs for the model
#-------------------------------------------------------------------------------
import math
import os
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, HERE)
sys.path.insert(0, os.path.dirname(HERE))
from spicerun import parse_figures, run  # noqa: E402
from model import trim as law  # noqa: E402

SEARCH_TEMP_C = 27.0
SEARCH_VDD_V  = 1.2
STEP_UP       = 1.01            # gm/I from the gate voltage of a diode at I and 1.01 I
MC_SAMPLES    = 2000
MC_SEED       = 1
REF_RESISTANCE = "10meg"        # the reference's output resistance

#--- Devices that set the LNA current's mismatch -------------------------------------
# Totals: M1 is two instances of 300u and M1r six of 20u, each with its own L draw.
DEVICES = {                       # kind, w, l, ng, instances
    "m1":   ("nmos", 600e-6,  0.13e-6, 60,  2),     # LNA input
    "m1r":  ("nmos", 120e-6,  0.13e-6, 12,  6),     # its replica
    "mpr":  ("pmos", 80e-6,   1e-6,    8,   1),     # PMOS mirror in
    "mpo":  ("pmos", 1370e-6, 1e-6,    137, 1),     # PMOS mirror out
    "mn0":  ("nmos", 87e-6,   8e-6,    87,  1),     # reference mirror in
    "mnb":  ("nmos", 91e-6,   8e-6,    91,  1),     # base units
    "unit": ("nmos", 2e-6,    8e-6,    2,   1),     # one DAC unit
}


def device_current(name, i_lna, iref):
    """Each device's drain current at the mid code, from the DAC law's unit current IREF / INPUT_UNITS."""
    unit = iref / law.INPUT_UNITS
    pg = (law.BASE_UNITS + law.units(law.MID_CODE)) * unit
    return {
        "m1": i_lna,
        "m1r": i_lna / law.REPLICA_GAIN,
        "mpr": pg,
        "mpo": law.PMOS_GAIN * pg,
        "mn0": iref,
        "mnb": law.BASE_UNITS * unit,
        "unit": unit,
    }[name]


def gm_deck(header, netlist, currents):
    """Each device diode-connected at I and at 1.01 I; gm/I = ln(1.01) / (Vgs(1.01 I) - Vgs(I))."""
    lines = ["model_trim: gm/I of the bias devices", f".include {header}", f".include {netlist}",
             "Vdd VDD 0 1.5"]
    for name, (kind, w, l, ng, _instances) in DEVICES.items():
        for tag, scale in (("a", 1.0), ("b", STEP_UP)):
            node, i = f"{name}{tag}", currents[name] * scale
            if kind == "nmos":
                lines += [f"I{node} VDD {node} {i:.6e}",
                          f"X{node} {node} {node} 0 0 sg13_lv_nmos w={w:.4e} l={l:.4e} ng={ng}"]
            else:
                lines += [f"I{node} {node} 0 {i:.6e}",
                          f"X{node} {node} {node} VDD VDD sg13_lv_pmos w={w:.4e} l={l:.4e} ng={ng}"]
    lines += [".control", "op"]
    for name, (kind, *_rest) in DEVICES.items():
        first, second = (f"{name}b", f"{name}a") if kind == "nmos" else (f"{name}a", f"{name}b")
        lines += [f"let gm_{name} = {math.log(STEP_UP):.8e}/(v({first})-v({second}))", f"print gm_{name}"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def block_deck(header, netlist, iref, points):
    """lna and bias at DC, each on a supply of its own; points = [(tag, code, temp_c, vdd_v)], each printed as
    'tag = I_LNA' and 'tag_bias = I_bias', the bias block's VDD current."""
    lines = [
        "model_trim: LNA and bias block supply currents against the trim code",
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
            f"let {tag}_bias = -i(Vddb)",
            f"print {tag} {tag}_bias",
        ]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def trim_parameters(header, netlist, workdir, temp, vdd):
    """Trim currents at the search point and the corner, gm/I of the bias devices, and the model's figures."""
    iref = law.IREF_A

    # all codes at the search point, the mid code at the corner
    points = [(f"isearch{c}", c, SEARCH_TEMP_C, SEARCH_VDD_V) for c in range(law.N_CODES)]
    points.append(("iheld8", law.MID_CODE, temp, vdd))
    log = run(workdir, "trim_currents", block_deck(header, netlist, iref, points))
    fig = parse_figures(log, [p[0] + end for p in points for end in ("", "_bias")])
    search = [fig[f"isearch{c}"] for c in range(law.N_CODES)]
    i_mid = search[law.MID_CODE]
    bias_error = fig[f"isearch{law.MID_CODE}_bias"] / law.bias_current(law.MID_CODE, iref) - 1.0

    # gm/I at each device's own current
    currents = {name: device_current(name, i_mid, iref) for name in DEVICES}
    log = run(workdir, "trim_gm", gm_deck(header, netlist, currents))
    gm = parse_figures(log, [f"gm_{name}" for name in DEVICES])
    sigma = {name: law.device_sigma(gm[f"gm_{name}"], w, l, kind, n)
             for name, (kind, w, l, _, n) in DEVICES.items()}

    # the model's trim figures
    low, high = search[0] / i_mid - 1.0, search[-1] / i_mid - 1.0
    step = (search[-1] - search[0]) / (law.N_CODES - 1) / i_mid
    drift = fig["iheld8"] / i_mid - 1.0
    sigma_replica = law.ratio_sigma(sigma["m1"], sigma["m1r"])
    sigma_mirror = law.ratio_sigma(sigma["mpr"], sigma["mpo"], sigma["mn0"], sigma["mnb"])
    sigma_ratio = law.ratio_sigma(sigma_replica, sigma_mirror)

    # one nominal run shows no drift spread and no slopes; the span moves with its units alone, and
    # the bias block's VDD current with the reference and PMOS mirrors that set it
    span_units = sum(law.BIT_UNITS)
    law_span = law.relative_current(law.N_CODES - 1) - law.relative_current(0)
    fit = {
        "mid_a": i_mid,
        "ratio_sd": sigma_ratio,
        "step_mean": (search[-1] - search[0]) / i_mid / law_span - 1.0,
        "step_slope": 0.0,
        "step_sd": sigma["unit"] / math.sqrt(span_units),
        "unit_sd": sigma["unit"],
        "drift_mean": drift,
        "drift_slope": 0.0,
        "drift_sd": 0.0,
        "bias_mean": bias_error,
        "bias_sd": sigma_mirror,
        "bit_units": list(law.BIT_UNITS),
    }
    errors = sorted(part[0] for part in law.draw_parts(MC_SAMPLES, MC_SEED, fit))
    return {
        "trim_mid_ma": i_mid * 1e3,
        "trim_step_pct": step * 100,
        "trim_step_law_pct": law.step_fraction() * 100,
        "trim_low_pct": low * 100,
        "trim_high_pct": high * 100,
        "trim_drift_pct": drift * 100,
        "trim_bias_err_pct": bias_error * 100,
        "dnl_lsb": law.dnl_lsb(search),
        "sigma_replica_pct": sigma_replica * 100,
        "sigma_mirror_pct": sigma_mirror * 100,
        "sigma_unit_pct": sigma["unit"] * 100,
        "sigma_ratio_pct": sigma_ratio * 100,
        "trim_err_model_pct": errors[int(0.997 * len(errors))],
    }

#!/usr/bin/env python3
#-------------------------------------------------------------------------------
# model.py  Model against transistors: RX gain, noise and trim
#-------------------------------------------------------------------------------
import math
import os
import re
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
sys.path.insert(0, ROOT)
from spicerun import parse_figures, run  # noqa: E402
from model import cascade, params, rx  # noqa: E402
from model_trim import trim_parameters  # noqa: E402

TOP        = os.path.join(ROOT, "ip", "switchguard.sp")
FIXTURE    = os.path.join(ROOT, "benches", "fixture.sp")
MIXER_LOAD = os.path.join(ROOT, "benches", "mixer_load.sp")

CENTER_HZ = params.CENTER_HZ
BAND_HZ   = tuple(2.40e9 + 10e6 * k for k in range(9))
BAND_MODE = "MODEL_BAND"

RECEIVER_CELLS = {"lna", "bias"}
DRIVER_CELLS   = {"swdrv", "swctl"}
RECEIVER_NETS  = {"LNA_OUT", "VBIAS", "VCAS"}
FRONT_PORTS    = ["ANT", "TXIN", "RXN", "G_RXSER", "G_RXSH", "G_TXSER", "G_TXSH", "VDDH", "VSS", "ANTSIDE", "SWANT"]
RECEIVER_PORTS = ["RXN", "LNA_OUT", "TRIM0", "TRIM1", "TRIM2", "TRIM3", "IREF", "VDD", "VSS"]

BREAK_HENRY      = 1.0   # open at 2.4 GHz, a DC path for VB
REACTANCE_MARGIN = 50.0  # ohm of the source's series L above |X|, taken back by its C

# signoff holds a deck bench's analysis temperature to the corner but not a
# command's, so each log's is checked here.
_TEMP = re.compile(r"Doing analysis at TEMP = (\S+)")
_BAD = re.compile(r"no such vector|simulation\(s\) aborted|timestep too small|undefined parameter|"
                  r"unable to open|too (few|many) parameters|is not a valid|could not find", re.I)


#--- Netlist of the top level, broken into stages --------------------------------

def instances(text, name):
    """Header ports and (name, nodes, cell, tokens) of each instance of one .subckt."""
    lines, joined = text.splitlines(), []
    for line in lines:
        line = line.split(";")[0].rstrip()
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:]
        elif line.strip() and not line.lstrip().startswith("*"):
            joined.append(line.strip())

    starts = [k for k, line in enumerate(joined) if line.lower().split()[:2] == [".subckt", name]]
    if len(starts) != 1:
        raise ValueError(f"the netlist holds no single .subckt {name}")
    end = next((k for k in range(starts[0], len(joined)) if joined[k].lower().startswith(".ends")), None)
    if end is None:
        raise ValueError(f"the subcircuit {name} has no .ends")

    ports = joined[starts[0]].split()[2:]
    found = []
    for line in joined[starts[0] + 1:end]:
        tokens = line.split()
        words = [t for t in tokens if "=" not in t]
        if tokens[0][0].lower() == "x":
            nodes, cell = words[1:-1], words[-1].lower()
        else:
            nodes, cell = words[1:3], tokens[0][0].lower()
        found.append((tokens[0], nodes, cell, tokens))
    return ports, found


def renamed(tokens, nodes, rename):
    """An instance line with its node tokens renamed."""
    out = list(tokens)
    for k in range(1, 1 + len(nodes)):
        out[k] = rename.get(out[k], out[k])
    return " ".join(out)


def split_top(text):
    """The top level as two subcircuits: front (ANT to RXN, drivers out) and receiver (LNA and bias).

    In front the switch's ANT pin is SWANT and the rest of its net ANTSIDE, so that a
    bench can break the two apart. Every instance of the top lands in one of the two or
    among the drivers."""
    _, found = instances(text, "switchguard")
    switches = [item for item in found if item[2] == "trsw"]
    if len(switches) != 1:
        raise ValueError(f"the top holds {len(switches)} trsw instances, not one")
    split_net = switches[0][1][0]

    front, receiver = [], []
    for name, nodes, cell, tokens in found:
        on_receiver = cell in RECEIVER_CELLS or (set(nodes) - {"VSS"} and set(nodes) <= RECEIVER_NETS | {"VSS"})
        if cell in DRIVER_CELLS:
            continue
        if on_receiver:
            receiver.append(" ".join(tokens))
        elif cell == "trsw":
            front.append(renamed(tokens, nodes, {split_net: "SWANT"}))
        else:
            front.append(renamed(tokens, nodes, {split_net: "ANTSIDE"}))

    nets = {node for _, nodes, cell, _ in found if cell not in DRIVER_CELLS for node in nodes}
    for net in FRONT_PORTS[:-2] + RECEIVER_PORTS:
        if net not in nets:
            raise ValueError(f"the top has no net {net} outside its drivers")
    return ("\n".join([".subckt front " + " ".join(FRONT_PORTS), *front, ".ends front"]),
            "\n".join([".subckt receiver " + " ".join(RECEIVER_PORTS), *receiver, ".ends receiver"]))


#--- Bench parts ----------------------------------------------------------------

def source_elements(reactance, frequency):
    """Series L and C that give the reactance X at f: wL = |X| + 50, 1/(wC) = wL - X."""
    omega = 2 * math.pi * frequency
    inductance = (abs(reactance) + REACTANCE_MARGIN) / omega
    return inductance, 1 / (omega * (omega * inductance - reactance))


def switch_supply(vddh):
    return [
        "*--- VDDH, gates held at the drivers' RX levels -------------------------------",
        f"Vddh   vddhs    0      {vddh}",
        "Rddh   vddhs    VDDH   0.1",
        f"Vgrs   G_RXSER  0      {vddh}",
        "Vgrh   G_RXSH   0      0",
        "Vgts   G_TXSER  0      0",
        f"Vgth   G_TXSH   0      {vddh}",
    ]


def port(ac):
    return [
        "*--- Antenna port and idle TX port, as in the rx bench -------------------------",
        f"Vsrc   s        0      dc 0  ac {ac}",
        "Rport  s        p      50    temp=-10.15",
        "Cboard p        ANT    100p",
        "Rtxp   TXIN     0      50",
    ]


def source(name, node, frequency, impedance):
    """A source of impedance Z: a 290 K resistor Re(Z) and ideal L and C for Im(Z), AC-coupled."""
    inductance, capacitance = source_elements(impedance.imag, frequency)
    return [
        f"V{name}   s{name}   0        dc 0  ac 1",
        f"R{name}   s{name}   m{name}   {impedance.real:.9e}  temp=-10.15",
        f"L{name}   m{name}   c{name}   {inductance:.9e}",
        f"C{name}   c{name}   {node}    {capacitance:.9e}",
    ]


def source_alters(name, frequency, impedance):
    """The source's R, L and C set to the impedance Z at f."""
    inductance, capacitance = source_elements(impedance.imag, frequency)
    return [f"alter r{name} = {impedance.real:.9e}",
            f"alter l{name} = {inductance:.9e}",
            f"alter c{name} = {capacitance:.9e}"]


def receiver_supply(vdd):
    return [
        "*--- VDD, trim code 8 and reference, as in the fixture ------------------------",
        f"Vdd    vdds     0      {vdd}",
        "Rdd    vdds     VDD    0.1",
        "Rt3    VDD      T3     1k",
        "Rt2    T2       0      1k",
        "Rt1    T1       0      1k",
        "Rt0    T0       0      1k",
        "Iref   VDD      IREF   50u",
        "Rref   IREF     0      10meg",
    ]


def thevenin_lines(tag, node, probe, drive, frequency, k):
    """Open-circuit voltage, input noise and output impedance at node for one frequency."""
    return [
        f"alter @{drive}[acmag] = 1",
        f"alter @{probe}[acmag] = 0",
        f"ac lin 1 {frequency:.6e} {frequency:.6e}",
        f"let {tag}_vth_re_{k} = real(v({node}))",
        f"let {tag}_vth_im_{k} = imag(v({node}))",
        f"print {tag}_vth_re_{k} {tag}_vth_im_{k}",
        f"noise v({node}) {drive} lin 1 {frequency:.6e} {frequency:.6e}",
        f"let {tag}_vn_{k} = inoise_spectrum",
        f"print {tag}_vn_{k}",
        f"alter @{drive}[acmag] = 0",
        f"alter @{probe}[acmag] = 1",
        f"ac lin 1 {frequency:.6e} {frequency:.6e}",
        f"let {tag}_z_re_{k} = real(v({node}))",
        f"let {tag}_z_im_{k} = imag(v({node}))",
        f"print {tag}_z_re_{k} {tag}_z_im_{k}",
    ]


def thevenin_names(tag, k):
    return [f"{tag}_{part}_{k}" for part in ("vth_re", "vth_im", "vn", "z_re", "z_im")]


#--- Decks ----------------------------------------------------------------------

def ant_deck(header, netlist, front, vddh, points):
    """Port, pad, coil and trigger up to the switch's ANT pin, the switch broken off."""
    lines = [
        "model_ant: ANT-side network alone, Thevenin source and noise at the switch's ANT pin",
        f".include {header}",
        f".include {netlist}",
        front,
        "Xfe    ANT TXIN RXN G_RXSER G_RXSH G_TXSER G_TXSH VDDH 0 antside swant front",
        *switch_supply(vddh),
        *port(1),
        "*--- Switch broken off, DC path kept --------------------------------------------",
        f"Lbreak antside  swant  {BREAK_HENRY}",
        "Iprobe 0        antside dc 0  ac 0",
        ".control",
    ]
    for k, frequency in enumerate(points):
        lines += thevenin_lines("ant", "antside", "iprobe", "vsrc", frequency, k)
    return "\n".join(lines + [".endc", ".end", ""])


def switch_deck(header, netlist, front, vddh, points, source_impedances):
    """The switch in RX mode from a source of the ANT-side network's impedance; RXN unloaded."""
    lines = [
        "model_switch: switch RX path from the ANT-side impedance, Thevenin source and noise at RXN",
        f".include {header}",
        f".include {netlist}",
        front,
        "Xfe    ANT TXIN RXN G_RXSER G_RXSH G_TXSER G_TXSH VDDH 0 antside swant front",
        *switch_supply(vddh),
        *port(0),
        "*--- ANT-side network broken off, DC path kept ---------------------------------",
        f"Lbreak antside  swant  {BREAK_HENRY}",
        "*--- Source of the ANT-side impedance -------------------------------------------",
        *source("s2", "swant", points[0], source_impedances[0]),
        "Iprobe 0        RXN    dc 0  ac 0",
        ".control",
        "op",
        "let rxn_dc = v(rxn)",
        "print rxn_dc",
    ]
    for k, (frequency, impedance) in enumerate(zip(points, source_impedances)):
        lines += source_alters("s2", frequency, impedance)
        lines += thevenin_lines("sw", "rxn", "iprobe", "vs2", frequency, k)
    return "\n".join(lines + [".endc", ".end", ""])


def lna_deck(header, netlist, receiver, vdd, points, source_impedances, rxn_dc):
    """LNA, bias and mixer load from a source of the switch's output impedance."""
    lines = [
        "model_lna: LNA from the switch's output impedance, transfer and noise at LNA_OUT",
        f".include {header}",
        f".include {netlist}",
        receiver,
        "Xrx    RXN LNA_OUT T0 T1 T2 T3 IREF VDD 0 receiver",
        *receiver_supply(vdd),
        "*--- Mixer input ----------------------------------------------------------------",
        f".include {MIXER_LOAD}",
        "*--- Source of the switch's output impedance, RXN held at its DC level -----------",
        *source("s3", "RXN", points[0], source_impedances[0]),
        f"Vhold  hold     0      {rxn_dc:.9e}",
        f"Lhold  hold     RXN    {BREAK_HENRY}",
        "Iprobe 0        LNA_OUT dc 0  ac 0",
        ".control",
    ]
    for k, (frequency, impedance) in enumerate(zip(points, source_impedances)):
        lines += source_alters("s3", frequency, impedance)
        lines += thevenin_lines("lna", "lna_out", "iprobe", "vs3", frequency, k)
    return "\n".join(lines + [".endc", ".end", ""])


def whole_deck(header, netlist, points):
    """The whole front end as the rx bench runs it: gain against the incident wave, NF from .noise."""
    lines = [
        "model_whole: whole front end, RX gain and noise figure on transistors",
        f".include {header}",
        f".include {netlist}",
        f".include {TOP}",
        ".param rxsel=1",
        f".include {FIXTURE}",
        *port(1),
        ".control",
    ]
    for k, frequency in enumerate(points):
        lines += [
            f"ac lin 1 {frequency:.6e} {frequency:.6e}",
            f"let whole_gain_{k} = mag(v(lna_out))/0.5",
            f"print whole_gain_{k}",
            f"noise v(lna_out) vsrc lin 1 {frequency:.6e} {frequency:.6e}",
            f"let whole_vn_{k} = inoise_spectrum",
            f"print whole_vn_{k}",
        ]
    return "\n".join(lines + [".endc", ".end", ""])


#--- Reading the runs -----------------------------------------------------------

def read_log(path, names, temp):
    """Figures of one run's log: every name present and a number, no error, at the corner's temperature."""
    if not os.path.isfile(path):
        raise ValueError(f"no log {path}")
    with open(path) as f:
        text = f.read()
    bad = [line.strip() for line in text.splitlines() if _BAD.search(line)]
    if bad:
        raise ValueError(f"{os.path.basename(path)}: {bad[0]}")
    temperatures = {float(t) for t in _TEMP.findall(text)}
    if not temperatures:
        raise ValueError(f"{os.path.basename(path)} ran no analysis")
    if any(abs(t - temp) > 0.01 for t in temperatures):
        raise ValueError(f"{os.path.basename(path)} ran at {sorted(temperatures)} C, not {temp} C")
    return parse_figures(text, names)


def thevenin(figures, tag, k):
    """(Vth / Vs, input noise, Zout) of one point."""
    vth = complex(figures[f"{tag}_vth_re_{k}"], figures[f"{tag}_vth_im_{k}"])
    return vth, figures[f"{tag}_vn_{k}"], complex(figures[f"{tag}_z_re_{k}"], figures[f"{tag}_z_im_{k}"])


def simulate(workdir, name, text, names, temp):
    run(workdir, name, text)
    return read_log(os.path.join(workdir, name + ".log"), names, temp)


def stages_at(ant, switch, lna, port_resistance=cascade.PORT_RESISTANCE):
    """The three stages of one frequency from the (Vth / Vs, noise, Zout) of each block run."""
    made, source_impedance = [], complex(port_resistance, 0)
    for (name, origin, end, _), (vth, noise, zout) in zip(params.STAGES, (ant, switch, lna)):
        made.append({
            "name": name,
            "from": origin,
            "to": end,
            "available_gain": cascade.available_gain(vth, source_impedance.real, zout.real),
            "noise_factor": cascade.noise_factor(noise, source_impedance.real),
            "source_resistance": source_impedance.real,
            "source_reactance": source_impedance.imag,
            "output_resistance": zout.real,
            "output_reactance": zout.imag,
            "transfer_real": vth.real,
            "transfer_imag": vth.imag,
        })
        source_impedance = zout
    return made


def block_runs(workdir, header, netlist, temp, vdd, vddh, points):
    """(Vth / Vs, input noise, Zout) of the ANT-side network, the switch and the LNA at each point."""
    with open(TOP) as f:
        front, receiver = split_top(f.read())
    count = range(len(points))

    names = [n for k in count for n in thevenin_names("ant", k)]
    figures = simulate(workdir, "model_ant", ant_deck(header, netlist, front, vddh, points), names, temp)
    ant = [thevenin(figures, "ant", k) for k in count]

    names = ["rxn_dc"] + [n for k in count for n in thevenin_names("sw", k)]
    deck = switch_deck(header, netlist, front, vddh, points, [z for _, _, z in ant])
    figures = simulate(workdir, "model_switch", deck, names, temp)
    switch = [thevenin(figures, "sw", k) for k in count]

    names = [n for k in count for n in thevenin_names("lna", k)]
    deck = lna_deck(header, netlist, receiver, vdd, points, [z for _, _, z in switch], figures["rxn_dc"])
    figures = simulate(workdir, "model_lna", deck, names, temp)
    lna = [thevenin(figures, "lna", k) for k in count]
    return ant, switch, lna


def whole_run(workdir, header, netlist, temp, points):
    """{f: (NF dB, gain dB)} of the whole front end on transistors."""
    names = [f"whole_{part}_{k}" for k in range(len(points)) for part in ("gain", "vn")]
    figures = simulate(workdir, "model_whole", whole_deck(header, netlist, points), names, temp)
    return {f: (cascade.db10(cascade.noise_factor(figures[f"whole_vn_{k}"], cascade.PORT_RESISTANCE)),
                cascade.db10(figures[f"whole_gain_{k}"] ** 2)) for k, f in enumerate(points)}


def main():
    env = os.environ
    header, netlist, workdir = env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"], env["SIGNOFF_DIR"]
    corner, temp = env["SIGNOFF_CORNER"], float(env["SIGNOFF_TEMP"])
    vdd, vddh = float(env["SIGNOFF_VDD"]), float(env["SIGNOFF_VDDH"])
    points = BAND_HZ if env.get(BAND_MODE, "") not in ("", "0") else (CENTER_HZ,)
    for path in (header, netlist, TOP, FIXTURE, MIXER_LOAD):
        if not os.path.isfile(path):
            raise RuntimeError(f"missing {path}")

    # parameter files from the block runs, read back through the model
    ant, switch, lna = block_runs(workdir, header, netlist, temp, vdd, vddh, points)
    folder = os.path.join(workdir, "params")
    os.makedirs(folder, exist_ok=True)
    source = f"benches/model.py, block runs in {os.path.relpath(workdir, ROOT)}"
    for k, frequency in enumerate(points):
        params.write(params.path(folder, corner, frequency), corner, frequency, source,
                     stages_at(ant[k], switch[k], lna[k]))
    model = {f: rx.predict(params.load(folder, corner, f)) for f in points}
    whole = whole_run(workdir, header, netlist, temp, points)

    # figures
    if len(points) > 1:
        for f in points:
            mhz = round(f / 1e6)
            print(f"nf_model_{mhz}_db = {model[f][0]:.4f}")
            print(f"nf_transistors_{mhz}_db = {whole[f][0]:.4f}")
            print(f"gain_model_{mhz}_db = {model[f][1]:.4f}")
            print(f"gain_transistors_{mhz}_db = {whole[f][1]:.4f}")
    for stage in params.load(folder, corner)["stage"]:
        print(f"ga_{stage['name']}_db = {cascade.db10(stage['available_gain']):.4f}")
        print(f"nf_{stage['name']}_db = {cascade.db10(stage['noise_factor']):.4f}")
    (nf_model, gain_model), (nf_whole, gain_whole) = model[CENTER_HZ], whole[CENTER_HZ]
    print(f"nf_model_db = {nf_model:.4f}")
    print(f"nf_transistors_db = {nf_whole:.4f}")
    print(f"gain_model_db = {gain_model:.4f}")
    print(f"gain_transistors_db = {gain_whole:.4f}")
    print(f"nf_err_db = {abs(nf_model - nf_whole):.4f}")
    print(f"gain_err_db = {abs(gain_model - gain_whole):.4f}")

    # trim step, reach, drift and mismatch
    for name, value in trim_parameters(header, netlist, workdir, temp, vdd).items():
        print(f"{name} = {value:.5g}")


if __name__ == "__main__":
    try:
        main()
    except Exception as e:
        print(f"model: FAILED: {e}", file=sys.stderr)
        sys.exit(1)

#!/usr/bin/env python3
#-------------------------------------------------------------------------------
# to_spice.py  Routed swctl netlist to a kit-cell SPICE subcircuit
#-------------------------------------------------------------------------------
import argparse
import os
import re
import sys

TOP = "swctl"
PORTS = ["RX_SEL", "EN_RXSER", "EN_RXSH", "EN_TXSER", "EN_TXSH"]
SUPPLIES = ["VDD", "VSS"]

# Physical cells with no logic: fill, decap, antenna diodes, taps
DROPPED = re.compile(r"sg13g2_(fill|decap|antennanp|tap)\w*$")

RULE = "*" + "-" * 79


def kit_pins(spice_text):
    """{cell: [pins in subcircuit order]} from the kit's SPICE netlist."""
    joined = re.sub(r"\n\+", " ", spice_text)
    cells = {}
    for line in joined.splitlines():
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt":
            cells[words[1]] = [word for word in words[2:] if "=" not in word]
    if not cells:
        raise ValueError("the kit's SPICE netlist holds no .subckt")
    return cells


def identifier(name):
    """A SPICE-safe form of a Verilog name (escaped names, bus bits)."""
    name = name.strip()
    if name.startswith("\\"):
        name = name[1:]
    return re.sub(r"\W", "_", name)


def read_netlist(verilog_text, top=TOP):
    """(ports, [(instance, cell, {pin: net})]) of the top module of a flat gate netlist."""
    text = re.sub(r"//[^\n]*|/\*.*?\*/", "", verilog_text, flags=re.S)
    module = re.search(rf"\bmodule\s+{top}\s*\((.*?)\);(.*?)\bendmodule\b", text, re.S)
    if not module:
        raise ValueError(f"the netlist holds no module {top}")
    ports = [identifier(port) for port in module[1].split(",") if port.strip()]

    instances = []
    statement = re.compile(r"(\\\S+|\w+)\s+(\\\S+\s|\w+)\s*\((.*?)\)\s*;", re.S)
    for cell, name, body in statement.findall(module[2]):
        if cell in ("input", "output", "inout", "wire", "assign"):
            continue
        pins = {}
        for pin, net in re.findall(r"\.(\w+)\s*\(\s*([^()]*?)\s*\)", body):
            if re.fullmatch(r"\d*'[bB][01xXzZ]+", net):
                raise ValueError(f"{name.strip()}.{pin} is tied to the constant {net}, which the kit's cells give through tie cells")
            pins[pin] = identifier(net) if net else ""
        instances.append((identifier(name), cell, pins))
    if re.search(r"\bassign\b", module[2]):
        raise ValueError("the netlist has an assign, which no kit cell carries")
    if not instances:
        raise ValueError(f"module {top} instantiates no cell")
    return ports, instances


def subcircuit(ports, instances, cells, source):
    """The text of ip/swctl.sp."""
    if sorted(ports) != sorted(PORTS):
        raise ValueError(f"the netlist's ports are {ports}, not {PORTS}")

    rows = []
    for name, cell, pins in sorted(instances, key=lambda instance: instance[0]):
        if DROPPED.match(cell):
            continue
        if cell not in cells:
            raise ValueError(f"{name} is a {cell}, which the kit's SPICE netlist lacks")
        order = cells[cell]
        unknown = set(pins) - set(order)
        if unknown:
            raise ValueError(f"{name} ({cell}) has pins {sorted(unknown)} that the kit's {cell} lacks")
        nodes = []
        for pin in order:
            if pin in SUPPLIES:
                nodes.append(pin)
            elif pins.get(pin):
                nodes.append(pins[pin])
            else:
                nodes.append(f"nc_{name}_{pin}")
        rows.append([f"X{name}", *nodes, cell])
    if not rows:
        raise ValueError("no logic cell is left")

    width = max(len(row) for row in rows)
    columns = [max(len(row[k]) for row in rows if k < len(row) - 1) for k in range(width - 1)]
    lines = [
        RULE,
        f"* {TOP}.sp  Routed mode logic, from the flow's netlist by flow/to_spice.py",
        RULE,
        f"* Written from {source}; fill, decap and antenna cells carry no logic",
        "* and are left out. Regenerate with make flow, never by hand.",
        f".subckt {TOP} {' '.join(PORTS + SUPPLIES)}",
        "",
    ]
    for row in rows:
        cells_part = [word.ljust(columns[k]) for k, word in enumerate(row[:-1])]
        lines.append("  ".join(cells_part + [row[-1]]))
    lines += ["", f".ends {TOP}", ""]
    return "\n".join(lines)


def kit_spice():
    return os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.ref", "sg13g2_stdcell", "spice",
                        "sg13g2_stdcell.spice")


def main(argv):
    parser = argparse.ArgumentParser(description="Write ip/swctl.sp from the flow's final netlist.")
    parser.add_argument("netlist", help="the flow's 6_final.v")
    parser.add_argument("output", help="SPICE file to write")
    parser.add_argument("--kit", default=kit_spice(), help="the kit's SPICE netlist of the standard cells")
    args = parser.parse_args(argv)

    try:
        with open(args.kit) as stream:
            cells = kit_pins(stream.read())
        with open(args.netlist) as stream:
            ports, instances = read_netlist(stream.read())
        text = subcircuit(ports, instances, cells, os.path.basename(args.netlist))
    except (OSError, ValueError) as problem:
        print(f"to_spice: {problem}", file=sys.stderr)
        return 1

    with open(args.output, "w") as stream:
        stream.write(text)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))

#!/usr/bin/env python3
#-------------------------------------------------------------------------------
# band.py  Band record of the model's noise figure and gain
#-------------------------------------------------------------------------------
import argparse
import os
import re
import shutil
import sys
import textwrap
import tomllib

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
sys.path.insert(0, ROOT)
from model import params, rx  # noqa: E402
from spicerun import parse_figures  # noqa: E402

LIMITS = os.path.join(ROOT, "signoff", "switchguard.limits.toml")
BAND_MHZ = tuple(range(2400, 2481, 10))
COMMAND = "MODEL_BAND=1 signoff sim {config} model --corner {corners} --out {out}"


def limits(path=LIMITS):
    """The corners and the limits of rx_nf, rx_gain and model_nf from the locked specification."""
    with open(path, "rb") as f:
        data = tomllib.load(f)
    rows = {row["name"]: row for row in data.get("spec", [])}
    try:
        found = (rows["rx_nf"]["max"], rows["rx_gain"]["min"], rows["model_nf"]["max"])
    except KeyError as e:
        raise ValueError(f"{path} has no limit {e}") from None
    corners = tuple(corner["name"] for corner in data.get("corner", []))
    if not corners:
        raise ValueError(f"{path} has no corners")
    return corners, found


def corner_folder(run, corner):
    folder = os.path.join(run, "spec", "model", corner)
    if not os.path.isdir(folder):
        raise ValueError(f"no run of the model bench at {corner}: {folder}")
    return folder


def netlist_source(folder):
    """The blocks that the run simulated from an extracted layout, from its cells.spice."""
    path = os.path.join(folder, "cells.spice")
    if not os.path.isfile(path):
        raise ValueError(f"no netlist {path}")
    with open(path) as f:
        return sorted(set(re.findall(r"(?m)^\* (\w+), extracted by", f.read())))


def corner_figures(folder, corner):
    """{MHz: (model NF, model gain, transistor NF, transistor gain)} of one corner's run."""
    log = os.path.join(folder, "command.log")
    if not os.path.isfile(log):
        raise ValueError(f"no log {log}")
    names = [f"{kind}_transistors_{mhz}_db" for mhz in BAND_MHZ for kind in ("nf", "gain")]
    with open(log) as f:
        whole = parse_figures(f.read(), names)

    figures = {}
    for mhz in BAND_MHZ:
        nf, gain = rx.predict(params.load(os.path.join(folder, "params"), corner, mhz * 1e6))
        figures[mhz] = (nf, gain, whole[f"nf_transistors_{mhz}_db"], whole[f"gain_transistors_{mhz}_db"])
    return figures


def mark(value, missed):
    return f"{value:.2f} (miss)" if missed else f"{value:.2f}"


def table(figures, pick, missed):
    corners = list(figures)
    lines = ["| MHz | " + " | ".join(corners) + " |", "|---" * (len(corners) + 1) + "|"]
    for mhz in BAND_MHZ:
        cells = [mark(pick(figures[c][mhz]), missed(pick(figures[c][mhz]))) for c in corners]
        lines.append(f"| {mhz} | " + " | ".join(cells) + " |")
    return lines


def paragraph(text):
    return textwrap.fill(text, width=115)


def document(command, figures, extracted, bounds):
    """The record in Markdown. figures: {corner: {MHz: (model NF, model gain, transistor NF, transistor gain)}}."""
    nf_max, gain_min, error_max = bounds
    worst = {c: max(abs(f[0] - f[2]) for f in figures[c].values()) for c in figures}
    worst_gain = {c: max(abs(f[1] - f[3]) for f in figures[c].values()) for c in figures}
    misses = sum((f[0] > nf_max) + (f[1] < gain_min) for c in figures for f in figures[c].values())
    misses += sum(worst[c] > error_max for c in figures)
    drawn = " and ".join([", ".join(extracted[:-1]), extracted[-1]] if len(extracted) > 1 else extracted)
    center = round(params.CENTER_HZ / 1e6)
    verdict = (f"{misses} figures of this run miss their limits, each marked (miss) below." if misses
               else "No figure of this run misses its limit.")
    lines = [
        "# RX noise figure and gain over the band, from the model",
        "",
        "## 1. Run",
        "",
        paragraph("Every figure in this document comes from one run of the model bench at every corner, with "
                  "its band mode set:"),
        "",
        f"    {command}",
        "",
        paragraph("At each corner and band point the bench ran the ANT-side network, the switch and the LNA as "
                  "blocks and wrote their stage parameters to a file. The model (`model/`) then computed the noise "
                  "figure by the Friis cascade and the gain from the switch's available gain and the LNA's transfer. "
                  f"The run took {drawn or 'no block'} from their extracted layouts and every other block from its "
                  "schematic. The same run also simulated the whole front end on transistors, as the rx bench "
                  f"does, and those figures appear in section 4 alone. {verdict} The {center} MHz parameter files "
                  "of this run are kept in `model/params/`."),
        "",
        "## 2. Noise figure",
        "",
        paragraph(f"The table gives the model's noise figure at ANT in dB, from the run of section 1 at the corner "
                  f"of each column. A figure above the limit of {nf_max:g} dB is marked as a miss."),
        "",
        *table(figures, lambda f: f[0], lambda v: v > nf_max),
        "",
        "## 3. Gain",
        "",
        paragraph(f"The table gives the model's gain from ANT to LNA_OUT in dB, against the incident wave as the rx "
                  f"bench defines it, from the run of section 1 at the corner of each column. A figure below the "
                  f"limit of {gain_min:g} dB is marked as a miss."),
        "",
        *table(figures, lambda f: f[1], lambda v: v < gain_min),
        "",
        "## 4. Model against transistors",
        "",
        paragraph("The table sets the model beside the whole front end on transistors, both from the run of "
                  "section 1 on the same netlists, and gives the largest difference over the band at each corner. "
                  f"A noise figure difference above {error_max:g} dB is marked as a miss."),
        "",
        f"| Corner | NF at {center} MHz, model | NF at {center} MHz, transistors | Largest NF difference "
        "| Largest gain difference |",
        "|---|---|---|---|---|",
    ]
    for c in figures:
        nf, _, whole_nf, _ = figures[c][center]
        difference = f"{worst[c]:.3f} (miss)" if worst[c] > error_max else f"{worst[c]:.3f}"
        lines.append(f"| {c} | {nf:.2f} dB | {whole_nf:.2f} dB | {difference} dB | {worst_gain[c]:.3f} dB |")
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser(description="Band record of the model from a run of the model bench")
    parser.add_argument("run", help="the run's --out folder, as build/model_band")
    parser.add_argument("doc", help="the document to write, as doc/model_band.md")
    parser.add_argument("--config", default="signoff/switchguard.toml", help="the configuration that the run used")
    parser.add_argument("--params", help="folder to refresh with each corner's 2.44 GHz parameter file")
    args = parser.parse_args()

    corners, bounds = limits()
    folders = {c: corner_folder(args.run, c) for c in corners}
    figures = {c: corner_figures(folders[c], c) for c in corners}
    extracted = sorted(set.intersection(*(set(netlist_source(folders[c])) for c in corners)))
    command = COMMAND.format(config=args.config, corners=",".join(corners), out=args.run)
    with open(args.doc, "w") as f:
        f.write(document(command, figures, extracted, bounds))
    if args.params:
        for c in corners:
            shutil.copyfile(params.path(os.path.join(folders[c], "params"), c), params.path(args.params, c))


if __name__ == "__main__":
    try:
        main()
    except Exception as e:
        print(f"band: FAILED: {e}", file=sys.stderr)
        sys.exit(1)

#!/usr/bin/env python3
#-------------------------------------------------------------------------------
# summary.py  Results table from signoff's values.csv files
#-------------------------------------------------------------------------------
import argparse
import csv
import os
import sys
import tomllib

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CONFIGS = ("signoff/switchguard.limits.toml", "signoff/switchguard.toml")


def read_rows(root=ROOT):
    """Every [[spec]] row of the locked limits and the project's configuration, in file order."""
    rows = []
    for name in CONFIGS:
        with open(os.path.join(root, name), "rb") as f:
            rows += tomllib.load(f).get("spec", [])
    return rows


def read_values(path):
    """{row: [(where, value)]} from a values.csv; a missing file or an empty one fails."""
    if not os.path.isfile(path):
        raise FileNotFoundError(f"no values file {path}")
    values = {}
    with open(path) as f:
        for line in csv.DictReader(f):
            values.setdefault(line["row"], []).append((line["where"], float(line["value"])))
    if not values:
        raise ValueError(f"{path} holds no values")
    return values


def worst(row, points):
    """(value, where): the least for a row with a min, else the greatest."""
    pick = min if "min" in row and "max" not in row else max
    return pick(points, key=lambda p: p[1])[::-1]


def typical(row, points):
    """The worst at the typical corner, over its samples and supply orders."""
    tt = [p for p in points if p[0].split()[0] == "tt"]
    return worst(row, tt)[0] if tt else None


def limit_text(row):
    parts = []
    if "min" in row:
        parts.append(f">= {row['min']:g}")
    if "max" in row:
        parts.append(f"<= {row['max']:g}")
    text = ", ".join(parts) or "printed"
    return text + (" (stretch)" if row.get("stretch") else "")


def status(row, value):
    if value is None:
        return "not run"
    ok = ("min" not in row or value >= row["min"]) and ("max" not in row or value <= row["max"])
    if "min" not in row and "max" not in row:
        return "printed"
    return "met" if ok else "missed"


def number(value):
    return "" if value is None else f"{value:.4g}"


def table(sources):
    """Markdown table: each source gives typical, worst (where) and status columns."""
    head = "| Row | Limit | Unit |" + "".join(f" {label} tt | {label} worst | {label} status |" for label, _ in sources)
    rule = "|---|---|---|" + "---|---|---|" * len(sources)
    lines = [head, rule]
    for row in read_rows():
        cells = [row["name"], limit_text(row), row.get("unit", "")]
        for _, values in sources:
            points = values.get(row["name"])
            if not points:
                cells += ["", "", "not run"]
                continue
            value, where = worst(row, points)
            cells += [number(typical(row, points)), f"{number(value)} ({where})", status(row, value)]
        lines.append("| " + " | ".join(cells) + " |")
    return "\n".join(lines) + "\n"


#--- Old run against new ----------------------------------------------------------

def compare(old, new):
    """Markdown table of each row's worst at each place in both runs, and the change; rows that either run
    lacks are left out, and a place that only one run holds fails."""
    lines = ["| Row | Unit | Where | Old | New | Change |", "|---|---|---|---|---|---|"]
    for row in read_rows():
        name = row["name"]
        if name not in old or name not in new:
            continue
        before, after = {}, {}
        for points, into in ((old[name], before), (new[name], after)):
            for where, value in points:
                into.setdefault(where, []).append((where, value))
        if set(before) != set(after):
            raise ValueError(f"row {name}: the runs differ in places ({', '.join(sorted(set(before) ^ set(after)))})")
        for where in before:
            a, b = worst(row, before[where])[0], worst(row, after[where])[0]
            lines.append(f"| {name} | {row.get('unit', '')} | {where} | {number(a)} | {number(b)} | {b - a:+.3g} |")
    if len(lines) == 2:
        raise ValueError("the two runs share no row")
    return "\n".join(lines) + "\n"


#--- Model's own figures ------------------------------------------------------------
MODEL_FIGURES = (                   # row, the model bench's figure, what the figure is
    ("rx_gain",    "gain_model_db",      "model's gain"),
    ("rx_nf",      "nf_model_db",        "model's noise figure"),
    ("model_nf",   "nf_err_db",          "model against transistors"),
    ("trim_error", "trim_err_model_pct", "model's 99.7th percentile of 2000 draws"),
)
CORNERS = ("tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot")


def model_values(spec_dir):
    """{row: [(corner, value)]} from the model bench's command.log at each corner of a run."""
    values = {}
    for corner in CORNERS:
        log = os.path.join(spec_dir, "model", corner, "command.log")
        if not os.path.isfile(log):
            raise FileNotFoundError(f"no model run {log}")
        with open(log) as f:
            found = dict(line.split(" = ", 1) for line in f.read().splitlines() if " = " in line)
        for row, figure, _ in MODEL_FIGURES:
            if figure not in found:
                raise ValueError(f"{log}: missing figure {figure}")
            values.setdefault(row, []).append((corner, float(found[figure])))
    return values


def model_table(spec_dir):
    rows = {row["name"]: row for row in read_rows()}
    values = model_values(spec_dir)
    lines = ["| Row | Model figure | Limit | Unit | tt | Worst | Status |", "|---|---|---|---|---|---|---|"]
    for name, _, about in MODEL_FIGURES:
        row, points = rows[name], values[name]
        value, where = worst(row, points)
        lines.append(f"| {name} | {about} | {limit_text(row)} | {row.get('unit', '')} | "
                     f"{number(typical(row, points))} | {number(value)} ({where}) | {status(row, value)} |")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description="Results table from values.csv files")
    parser.add_argument("source", nargs="*", help="LABEL=PATH of a values.csv")
    parser.add_argument("--model", help="spec folder of a run of the model bench: print the model's table")
    parser.add_argument("--compare", nargs=2, metavar=("OLD", "NEW"),
                        help="two runs, each one or more values.csv with commas between: each row's worst in both")
    args = parser.parse_args(argv)
    if args.model:
        sys.stdout.write(model_table(args.model))
        return 0
    if args.compare:
        runs = []
        for paths in args.compare:
            merged = {}
            for path in paths.split(","):
                for row, points in read_values(path).items():
                    merged.setdefault(row, []).extend(points)
            runs.append(merged)
        sys.stdout.write(compare(*runs))
        return 0
    if not args.source:
        raise ValueError("no values.csv given")
    sources = []
    for item in args.source:
        label, _, path = item.partition("=")
        if not path:
            raise ValueError(f"{item!r} is not LABEL=PATH")
        sources.append((label, read_values(path)))
    sys.stdout.write(table(sources))
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (OSError, ValueError, KeyError) as e:
        print(f"summary: {e}", file=sys.stderr)
        sys.exit(1)

#!/usr/bin/env python3
#-------------------------------------------------------------------------------
# trim_record.py  Trim model fitted to transistor samples, and its record
#-------------------------------------------------------------------------------
import argparse
import math
import os
import re
import statistics
import sys
import textwrap

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from model import trim as law  # noqa: E402

CORNERS     = ("tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot")
POPULATION  = ("ff_hot", "ff_cold")
WATCHED     = {"ff_hot": (13, 23, 37), "ff_cold": (149,)}     # parts named by the trim review
BITS        = tuple(f"bit{k}_units" for k in range(len(law.BIT_UNITS)))
NEEDED      = ("iref_ua", "i_mid_ma", "i_mid_nominal_ma", "step_err_pct", *BITS, "drift_pct", "err_27_pct",
               "err_pct", "err_search_pct", "pre_err_pct", "code_read", "code", "code_search")
SAMPLES     = 10000
SEED        = 7
LIMIT       = 4.0             # % after trim
MIN_SAMPLES = 10              # fewer transistor samples give no fit
FIT_SAMPLES = 50              # a corner, as make trim-record runs them
POP_SAMPLES = 200             # a corner, as make trim-population runs them
FIT_COMMAND = ("signoff sim signoff/switchguard.toml trim --corner tt,ss_cold,ss_hot,ff_cold,ff_hot "
               f"--samples {FIT_SAMPLES} --seed 2")
POP_COMMAND = f"signoff sim signoff/switchguard.toml trim --corner ff_hot,ff_cold --samples {POP_SAMPLES}"
REF_COMMAND = "signoff sim signoff/switchguard.toml trim --corner ff_hot --samples 23 --at iref_ua=51.8,52.0"
REFERENCED  = {"ff_hot": ((23, "51.8"), (23, "52.0"))}         # review parts rerun with a given reference
WIDTH       = 115           # characters a line of the record's sentences
_LINE       = re.compile(r"^\s*(\w+)\s*=\s*(\S+)\s*$")
_SAMPLE     = re.compile(r"^(\w+?)_sample_(\d+)$")
_REFERENCED = re.compile(r"^(\w+?)_iref_ua_([\d.]+)_sample_(\d+)$")


#--- Transistor samples -------------------------------------------------------------
def read_figures(path, names=NEEDED):
    """'name = number' lines of a bench log; a missing file, a missing or a garbled figure fails."""
    if not os.path.isfile(path):
        raise FileNotFoundError(f"no bench log {path}")
    found = {}
    with open(path) as f:
        for line in f:
            match = _LINE.match(line)
            if match:
                found[match.group(1)] = match.group(2)
    figures = {}
    for name in names:
        if name not in found:
            raise ValueError(f"{path}: missing figure {name}")
        try:
            figures[name] = float(found[name])
        except ValueError:
            raise ValueError(f"{path}: garbled figure {name} = {found[name]!r}") from None
        if not math.isfinite(figures[name]):
            raise ValueError(f"{path}: garbled figure {name} = {found[name]!r}")
    return figures


def samples(spec_dir, corner, count=None):
    """{sample number: figures} of the trim bench's mismatch runs at one corner of a signoff sim run.

    With a count, a corner with any other number of samples fails.
    """
    folder = os.path.join(spec_dir, "trim")
    if not os.path.isdir(folder):
        raise FileNotFoundError(f"no trim runs in {spec_dir}")
    found = {}
    for name in os.listdir(folder):
        match = _SAMPLE.match(name)
        if match and match.group(1) == corner:
            found[int(match.group(2))] = read_figures(os.path.join(folder, name, "command.log"))
    if not found:
        raise ValueError(f"{folder}: no samples at {corner}")
    if count is not None and len(found) != count:
        raise ValueError(f"{folder}: {len(found)} samples at {corner}, not {count}")
    return found


def referenced(spec_dir):
    """{(corner, sample, reference): figures} of the review's parts rerun with a given reference; any absent fails."""
    folder = os.path.join(spec_dir, "trim")
    if not os.path.isdir(folder):
        raise FileNotFoundError(f"no trim runs in {spec_dir}")
    found = {}
    for corner, parts in REFERENCED.items():
        for number, reference in parts:
            run_dir = os.path.join(folder, f"{corner}_iref_ua_{reference}_sample_{number}")
            if not os.path.isdir(run_dir):
                raise FileNotFoundError(f"no run of {corner} sample {number} with the reference at {reference} uA")
            found[(corner, number, reference)] = read_figures(os.path.join(run_dir, "command.log"))
    return found


#--- Fit --------------------------------------------------------------------------------
def line(x, y):
    """Least-squares y = a + b x: (a at the mean of x, b, sd of the scatter about the line)."""
    x_mean, y_mean = statistics.fmean(x), statistics.fmean(y)
    slope = sum((u - x_mean) * (v - y_mean) for u, v in zip(x, y)) / sum((u - x_mean) ** 2 for u in x)
    scatter = sum((v - y_mean - slope * (u - x_mean)) ** 2 for u, v in zip(x, y))
    return y_mean - slope * x_mean, slope, math.sqrt(scatter / (len(x) - 2))


def fit(parts):
    """The model's spreads at one corner, from the transistor samples' figures.

    The span and the drift are fitted on lines in the ratio e. Each sample's
    bit weights are scaled to the DAC's span first; a bit of n units then has
    the variance n (1 - n / N) s^2 about its mean, N the span and s one unit's
    sd, which gives s from all bits at once.
    """
    if len(parts) < MIN_SAMPLES:
        raise ValueError(f"{len(parts)} samples, fewer than {MIN_SAMPLES} to fit")
    span = sum(law.BIT_UNITS)
    mid = [p["i_mid_nominal_ma"] * 1e-3 for p in parts]
    ratio = [m / statistics.fmean(mid) - 1.0 for m in mid]
    step_mean, step_slope, step_sd = line(ratio, [p["step_err_pct"] / 100 for p in parts])
    drift_mean, drift_slope, drift_sd = line(ratio, [p["drift_pct"] / 100 for p in parts])
    weights = [[p[bit] * span / sum(p[b] for b in BITS) for bit in BITS] for p in parts]
    bit_means = [statistics.fmean(w[k] for w in weights) for k in range(len(BITS))]

    squares = sum((w[k] - bit_means[k]) ** 2 for w in weights for k in range(len(BITS)))
    dof = (len(parts) - 1) * sum(n * (1 - n / span) for n in law.BIT_UNITS)
    return {
        "mid_a": statistics.fmean(mid),
        "ratio_sd": statistics.stdev(ratio),
        "step_mean": step_mean,
        "step_slope": step_slope,
        "step_sd": step_sd,
        "unit_sd": math.sqrt(squares / dof),
        "drift_mean": drift_mean,
        "drift_slope": drift_slope,
        "drift_sd": drift_sd,
        "bit_units": bit_means,
    }


#--- Summaries --------------------------------------------------------------------------
def percentile(values, fraction):
    ordered = sorted(values)
    return ordered[min(len(ordered) - 1, int(fraction * len(ordered)))]


def summary(after, before, wrong):
    """Mean, sd, 99.7 % point and worst after trim, share within the limit, before trim, wrong picks."""
    return {
        "count": len(after),
        "mean": statistics.fmean(after),
        "sd": statistics.stdev(after),
        "p997": percentile(after, 0.997),
        "worst": max(after),
        "above": sum(e > LIMIT for e in after),
        "yield": sum(e <= LIMIT for e in after) / len(after) * 100,
        "before_mean": statistics.fmean(before),
        "before_worst": max(before),
        "wrong": wrong,
    }


def model_summary(corner_fit):
    parts = law.draw_parts(SAMPLES, SEED, corner_fit)
    return summary([p[0] for p in parts], [p[1] for p in parts], sum(p[2] != p[3] for p in parts))


def transistor_summary(parts):
    return summary([p["err_pct"] for p in parts], [p["pre_err_pct"] for p in parts],
                   sum(p["code"] != p["code_search"] for p in parts))


#--- Record -----------------------------------------------------------------------------
def population_row(corner, source, s):
    return (f"| {corner} | {source} | {s['count']} | {s['mean']:.2f} | {s['sd']:.2f} | {s['p997']:.2f} "
            f"| {s['worst']:.2f} | {s['above']} | {s['before_mean']:.2f} | {s['before_worst']:.2f} "
            f"| {s['wrong']} |")


def comparison(corner, model, measured):
    """One sentence on how the model stands against the transistor population at a corner."""
    return (f"At {corner} the model's error after trim has a mean of {model['mean']:.2f} % and an sd of "
            f"{model['sd']:.2f} % against {measured['mean']:.2f} % and {measured['sd']:.2f} % on transistors, "
            f"its 99.7 % point is {model['p997']:.2f} % against a worst of {measured['worst']:.2f} % in "
            f"{measured['count']} transistor samples, and it puts {100 - model['yield']:.2f} % of parts above "
            f"{LIMIT:g} % where the transistors put {measured['above']} of {measured['count']}.")


def part_row(corner, number, p):
    return (f"| {corner} | {number} | {p['iref_ua']:.2f} | {p['i_mid_ma']:.4f} | {int(p['code_read'])} "
            f"| {int(p['code'])} | {int(p['code_search'])} | {p['err_27_pct']:.2f} | {p['drift_pct']:+.2f} "
            f"| {p['err_pct']:.2f} | {p['err_search_pct']:.2f} |")


def record(fit_dir, population_dir, reference_dir, command="make trim-record"):
    runs = {corner: samples(fit_dir, corner, FIT_SAMPLES) for corner in CORNERS}
    fits = {corner: fit(list(runs[corner].values())) for corner in CORNERS}
    models = {corner: model_summary(fits[corner]) for corner in CORNERS}
    population = {corner: samples(population_dir, corner, POP_SAMPLES) for corner in POPULATION}
    for corner, numbers in WATCHED.items():
        absent = [n for n in numbers if n not in population[corner]]
        if absent:
            raise ValueError(f"{population_dir}: no {corner} sample {', '.join(map(str, absent))}")

    lines = [
        "# Trim error after production trim",
        "",
        f"This file is generated by `{command}` (`model/trim_record.py`); edit the model, not the file. The",
        "model is fitted to the trim bench's transistor samples of a draw of its own,",
        "",
        f"    {FIT_COMMAND}",
        "",
        "and set beside the population of `make trim-population`,",
        "",
        f"    {POP_COMMAND}",
        "",
        "Each corner's model draws "
        f"{SAMPLES} parts (seed {SEED}). A part takes its reference uniform within +-{law.REF_SPREAD * 100:g} %,",
        "and its mid-code current at the nominal reference, the DAC's span against the law, each bit's weight",
        "and its drift from 27 C and 1.2 V to the corner as the transistor samples spread them. It is trimmed",
        "as in production (a code from the mid-code current, one more reading at that code, and the code nearest",
        f"the target on the line through the two) towards {law.TARGET_A * 1e3:g} mA with an aim of "
        f"{law.AIM * 100:+.2f} %, and held over its drift.",
        "",
        "## Fit to the transistor samples",
        "",
        "The span error and the drift are each fitted on a line in the part's ratio e (its mid-code current at",
        "the nominal reference over the corner's mean, minus 1); the slope is the change for e = 1, and the sd the",
        "scatter about the line.",
        "",
        "| Corner | samples | I mid (mA) | ratio sd (%) | span error (%) | its slope | its sd (%) | unit sd (%) "
        "| drift (%) | its slope | its sd (%) |",
        "|---|---|---|---|---|---|---|---|---|---|---|",
    ]
    for corner in CORNERS:
        f = fits[corner]
        lines.append(f"| {corner} | {len(runs[corner])} | {f['mid_a'] * 1e3:.3f} | {f['ratio_sd'] * 100:.2f} "
                     f"| {f['step_mean'] * 100:+.2f} | {f['step_slope']:+.3f} | {f['step_sd'] * 100:.2f} "
                     f"| {f['unit_sd'] * 100:.2f} | {f['drift_mean'] * 100:+.2f} | {f['drift_slope']:+.3f} "
                     f"| {f['drift_sd'] * 100:.2f} |")

    lines += [
        "",
        "## Model after trim",
        "",
        "Errors are in % of the target. A wrong pick is a part whose production code is not the one nearest the",
        "aimed target at 27 C.",
        "",
        "| Corner | mean | sd | 99.7 % | worst | yield at 4 % | wrong picks | before trim, mean | before trim, worst |",
        "|---|---|---|---|---|---|---|---|---|",
    ]
    for corner in CORNERS:
        m = models[corner]
        lines.append(f"| {corner} | {m['mean']:.2f} | {m['sd']:.2f} | {m['p997']:.2f} | {m['worst']:.2f} "
                     f"| {m['yield']:.2f} % | {m['wrong'] / m['count'] * 100:.2f} % | {m['before_mean']:.2f} "
                     f"| {m['before_worst']:.2f} |")

    lines += [
        "",
        "## Model against the transistor population",
        "",
        "| Corner | source | parts | mean | sd | 99.7 % | worst | above 4 % | before trim, mean | before trim, worst "
        "| wrong picks |",
        "|---|---|---|---|---|---|---|---|---|---|---|",
    ]
    measured = {corner: transistor_summary(list(population[corner].values())) for corner in POPULATION}
    for corner in POPULATION:
        lines.append(population_row(corner, "model", models[corner]))
        lines.append(population_row(corner, "transistors", measured[corner]))
    for corner in POPULATION:
        lines += [""] + textwrap.wrap(comparison(corner, models[corner], measured[corner]), WIDTH)

    lines += [
        "",
        "## Transistor parts above 4 % and the review's parts",
        "",
        "Errors are in % of the target. The 27 C error is that of the production code, and the last column holds",
        "the error at the corner of the code that the full 16-code search picks.",
        "",
        "| Corner | sample | IREF (uA) | I mid (mA) | code read | code | full search | 27 C error | drift "
        "| error after trim | full search's code |",
        "|---|---|---|---|---|---|---|---|---|---|---|",
    ]
    for corner in POPULATION:
        listed = sorted(n for n, p in population[corner].items() if p["err_pct"] > LIMIT or n in WATCHED[corner])
        lines += [part_row(corner, n, population[corner][n]) for n in listed]
    lines += ["", "The review's part with its reference set rather than drawn:", "", f"    {REF_COMMAND}", "",
              "| Corner | sample | IREF (uA) | I mid (mA) | code read | code | full search | 27 C error | drift "
              "| error after trim | full search's code |",
              "|---|---|---|---|---|---|---|---|---|---|---|"]
    for (corner, number, _reference), p in sorted(referenced(reference_dir).items()):
        lines.append(part_row(corner, number, p))
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description="Trim model fitted to transistor samples, beside a population")
    parser.add_argument("fit_dir", help="spec folder of the trim bench's run at the five corners, for the fit")
    parser.add_argument("population_dir", help="spec folder of the trim bench's population at ff_hot and ff_cold")
    parser.add_argument("reference_dir", help="spec folder of the review's parts rerun with a given reference")
    parser.add_argument("out", help="Markdown file to write")
    args = parser.parse_args(argv)
    text = record(args.fit_dir, args.population_dir, args.reference_dir)
    with open(args.out, "w") as f:
        f.write(text)
    print(text)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (OSError, ValueError) as e:
        print(f"trim_record: {e}", file=sys.stderr)
        sys.exit(1)

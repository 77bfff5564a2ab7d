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
POPULATION  = ("ss_cold", "ff_hot")
REFERENCES  = ("47.5", "52.5")        # uA, both ends of the reference's spread
BITS        = tuple(f"bit{k}_units" for k in range(len(law.BIT_UNITS)))
POP_NEEDED  = ("iref_ua", "i_mid_ma", "bias_err_pct", "drift_pct", "err_27_pct", "err_pct", "pre_err_pct",
               "code_read", "code")
NEEDED      = (*POP_NEEDED, "i_mid_nominal_ma", "step_err_pct", *BITS, "err_search_pct", "code_search")
SAMPLES     = 10000
SEED        = 7
LIMIT       = 4.0             # % after trim
MIN_SAMPLES = 10              # fewer transistor samples give no fit
FIT_SAMPLES = 50              # a corner, as make trim-record runs them
POP_SAMPLES = 200             # a corner and reference, as make trim-population runs them
FIT_COMMAND = ("TRIM_FULL=1 signoff sim signoff/switchguard.toml trim --corner tt,ss_cold,ss_hot,ff_cold,ff_hot "
               f"--samples {FIT_SAMPLES} --seed 2")
POP_COMMAND = (f"signoff sim signoff/switchguard.toml trim --corner {','.join(POPULATION)} --samples {POP_SAMPLES} "
               f"--at iref_ua={','.join(REFERENCES)}")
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


def population(spec_dir, corner, reference, count=None):
    """{sample number: figures} of the trim bench's runs at one corner with the reference given in uA.

    With a count, any other number of samples fails.
    """
    folder = os.path.join(spec_dir, "trim")
    if not os.path.isdir(folder):
        raise FileNotFoundError(f"no trim runs in {spec_dir}")
    found = {}
    for name in os.listdir(folder):
        match = _REFERENCED.match(name)
        if match and match.group(1) == corner and match.group(2) == reference:
            found[int(match.group(3))] = read_figures(os.path.join(folder, name, "command.log"), POP_NEEDED)
    if not found:
        raise ValueError(f"{folder}: no samples at {corner} with the reference at {reference} uA")
    if count is not None and len(found) != count:
        raise ValueError(f"{folder}: {len(found)} samples at {corner} with the reference at {reference} uA, "
                         f"not {count}")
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
    bias = [p["bias_err_pct"] / 100 for p in parts]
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
        "bias_mean": statistics.fmean(bias),
        "bias_sd": statistics.stdev(bias),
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


def model_summary(corner_fit, reference=None):
    """The model's parts at a corner, with the reference drawn or given in uA."""
    iref = None if reference is None else float(reference) * 1e-6
    parts = law.draw_parts(SAMPLES, SEED, corner_fit, reference=iref)
    return summary([p[0] for p in parts], [p[1] for p in parts], sum(p[2] != p[3] for p in parts))


def transistor_summary(parts):
    """The populations read only the codes that the script asks for, so their wrong picks are not known."""
    return summary([p["err_pct"] for p in parts], [p["pre_err_pct"] for p in parts], None)


#--- Record -----------------------------------------------------------------------------
def population_row(corner, reference, source, s):
    wrong = "" if s["wrong"] is None else str(s["wrong"])
    return (f"| {corner} | {reference} | {source} | {s['count']} | {s['mean']:.2f} | {s['sd']:.2f} "
            f"| {s['p997']:.2f} | {s['worst']:.2f} | {s['above']} | {s['before_mean']:.2f} "
            f"| {s['before_worst']:.2f} | {wrong} |")


def comparison(corner, reference, model, measured):
    """One sentence on how the model stands against the transistor population at a corner and reference."""
    return (f"At {corner} with the reference at {reference} uA the model's error after trim has a mean of "
            f"{model['mean']:.2f} % and an sd of {model['sd']:.2f} % against {measured['mean']:.2f} % and "
            f"{measured['sd']:.2f} % on transistors, its 99.7 % point is {model['p997']:.2f} % against a worst "
            f"of {measured['worst']:.2f} % in {measured['count']} transistor samples, and it puts "
            f"{100 - model['yield']:.2f} % of parts above {LIMIT:g} % where the transistors put "
            f"{measured['above']} of {measured['count']}.")


def part_row(corner, number, p):
    return (f"| {corner} | {number} | {p['iref_ua']:.2f} | {p['i_mid_ma']:.4f} | {p['bias_err_pct']:+.2f} "
            f"| {int(p['code_read'])} | {int(p['code'])} | {p['err_27_pct']:.2f} | {p['drift_pct']:+.2f} "
            f"| {p['err_pct']:.2f} |")


def record(fit_dir, population_dir, command="make trim-record"):
    runs = {corner: samples(fit_dir, corner, FIT_SAMPLES) for corner in CORNERS}
    fits = {corner: fit(list(runs[corner].values())) for corner in CORNERS}
    models = {corner: model_summary(fits[corner]) for corner in CORNERS}
    places = [(corner, reference) for corner in POPULATION for reference in REFERENCES]
    measured = {place: population(population_dir, *place, POP_SAMPLES) for place in places}

    lines = [
        "# Trim error after production trim",
        "",
        f"This file is generated by `{command}` (`model/trim_record.py`); edit the model, not the file. The",
        "model is fitted to the trim bench's transistor samples of a draw of its own, each with the 16-code search,",
        "",
        f"    {FIT_COMMAND}",
        "",
        "and set beside the populations of `make trim-population`, with the reference at both ends of its spread,",
        "",
        f"    {POP_COMMAND}",
        "",
        "Each corner's model draws "
        f"{SAMPLES} parts (seed {SEED}). A part takes its reference uniform within +-{law.REF_SPREAD * 100:g} %,",
        "or at the population's, and its mid-code current at the nominal reference, the DAC's span against the",
        "law, each bit's weight, the bias block's VDD current against the law and its drift from 27 C and 1.2 V",
        "to the corner as the transistor samples spread them. It is trimmed as in production (a code from the",
        "mid-code VDD pin current, one more reading at that code, each taken less the bias block's current at",
        "the reference read at the IREF pin, and the code nearest the target on the line through the two) towards",
        f"{law.TARGET_A * 1e3:g} mA with an aim of {law.AIM * 100:+.2f} %, and held over its drift.",
        "",
        "## Fit to the transistor samples",
        "",
        "The span error and the drift are each fitted on a line in the part's ratio e (its mid-code current at",
        "the nominal reference over the corner's mean, minus 1); the slope is the change for e = 1, and the sd the",
        "scatter about the line. The bias block's error is its VDD current over the law's at the mid code.",
        "",
        "| Corner | samples | I mid (mA) | ratio sd (%) | span error (%) | its slope | its sd (%) | unit sd (%) "
        "| drift (%) | its slope | its sd (%) | bias error (%) | its sd (%) |",
        "|---|---|---|---|---|---|---|---|---|---|---|---|---|",
    ]
    for corner in CORNERS:
        f = fits[corner]
        lines.append(f"| {corner} | {len(runs[corner])} | {f['mid_a'] * 1e3:.3f} | {f['ratio_sd'] * 100:.2f} "
                     f"| {f['step_mean'] * 100:+.2f} | {f['step_slope']:+.3f} | {f['step_sd'] * 100:.2f} "
                     f"| {f['unit_sd'] * 100:.2f} | {f['drift_mean'] * 100:+.2f} | {f['drift_slope']:+.3f} "
                     f"| {f['drift_sd'] * 100:.2f} | {f['bias_mean'] * 100:+.2f} | {f['bias_sd'] * 100:.2f} |")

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
        "## Model against the transistor populations",
        "",
        "The populations read only the codes that the script asks for, so their wrong picks are not known.",
        "",
        "| Corner | IREF (uA) | source | parts | mean | sd | 99.7 % | worst | above 4 % | before trim, mean "
        "| before trim, worst | wrong picks |",
        "|---|---|---|---|---|---|---|---|---|---|---|---|",
    ]
    summaries = {}
    for place in places:
        summaries[place] = (model_summary(fits[place[0]], place[1]), transistor_summary(list(measured[place].values())))
        lines.append(population_row(*place, "model", summaries[place][0]))
        lines.append(population_row(*place, "transistors", summaries[place][1]))
    for place in places:
        lines += [""] + textwrap.wrap(comparison(*place, *summaries[place]), WIDTH)

    lines += [
        "",
        "## Transistor parts above 4 % and each population's worst",
        "",
        "Errors are in % of the target, and the 27 C error is that of the production code.",
        "",
        "| Corner | sample | IREF (uA) | I mid (mA) | bias error | code read | code | 27 C error | drift "
        "| error after trim |",
        "|---|---|---|---|---|---|---|---|---|---|",
    ]
    for corner, reference in places:
        parts = measured[(corner, reference)]
        worst = max(parts, key=lambda n: parts[n]["err_pct"])
        listed = sorted(n for n, p in parts.items() if p["err_pct"] > LIMIT or n == worst)
        lines += [part_row(corner, n, parts[n]) for n in listed]
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description="Trim model fitted to transistor samples, beside a population")
    parser.add_argument("fit_dir", help="spec folder of the trim bench's run at the five corners, for the fit")
    parser.add_argument("population_dir", help="spec folder of the trim bench's populations at both references")
    parser.add_argument("out", help="Markdown file to write")
    args = parser.parse_args(argv)
    text = record(args.fit_dir, args.population_dir)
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

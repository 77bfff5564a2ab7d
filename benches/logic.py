#!/usr/bin/env python3
#-------------------------------------------------------------------------------
# logic.py  Mode logic bench and power-up test in Icarus
#-------------------------------------------------------------------------------
import argparse
import os
import re
import shutil
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
RTL = [os.path.join(ROOT, "rtl", "swctl.sv")]
KIT_MODELS = ["sg13g2_stdcell.v"]

# Bench file, its top and the count it prints
BENCHES = (
    ("swctl_tb.sv",       "swctl_tb",       "failures"),
    ("swctl_reset_tb.sv", "swctl_reset_tb", "unknown_outputs"),
)


def read_count(text, name):
    """The count that a finished run printed once as 'name = N'."""
    found = re.findall(rf"^{name} = (.*)$", text, re.M)
    if not found:
        raise ValueError(f"{name} is missing from the run's output")
    if len(found) > 1:
        raise ValueError(f"{name} was printed {len(found)} times")
    if not re.fullmatch(r"\d+", found[0].strip()):
        raise ValueError(f"{name} is garbled: {found[0]!r}")
    if not re.search(r"\$finish called", text):
        raise ValueError(f"the run that printed {name} never reached $finish")
    return int(found[0])


def kit_models():
    folder = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.ref", "sg13g2_stdcell", "verilog")
    paths = [os.path.join(folder, name) for name in KIT_MODELS]
    missing = [path for path in paths if not os.path.isfile(path)]
    if missing:
        raise FileNotFoundError(f"no kit cell models at {missing[0]}")
    return paths


def tool(command, log):
    with open(log, "w") as stream:
        done = subprocess.run(command, stdout=stream, stderr=subprocess.STDOUT, text=True)
    with open(log) as stream:
        text = stream.read()
    if done.returncode:
        raise RuntimeError(f"{os.path.basename(command[0])} exited with {done.returncode}; see {log}")
    return text


def run_bench(folder, design, bench, top):
    program = os.path.join(folder, f"{top}.vvp")
    tool(["iverilog", "-g2012", "-s", top, "-o", program, *design, os.path.join(ROOT, "rtl", bench)],
         os.path.join(folder, f"{top}.compile.log"))
    return tool(["vvp", "-n", program], os.path.join(folder, f"{top}.log"))


def main(argv):
    parser = argparse.ArgumentParser(description="Run the mode logic's bench and power-up test.")
    parser.add_argument("--netlist", help="a gate netlist of swctl in place of the RTL, with the kit's cell models")
    parser.add_argument("--out", help="run folder (default $SIGNOFF_DIR, else build/logic)")
    args = parser.parse_args(argv)

    folder = args.out or os.environ.get("SIGNOFF_DIR") or os.path.join(ROOT, "build", "logic")
    os.makedirs(folder, exist_ok=True)

    try:
        for name in ("iverilog", "vvp"):
            if shutil.which(name) is None:
                raise FileNotFoundError(f"{name} is not on the PATH")
        design = [os.path.abspath(args.netlist), *kit_models()] if args.netlist else RTL
        counts = [(name, read_count(run_bench(folder, design, bench, top), name)) for bench, top, name in BENCHES]
    except (OSError, RuntimeError, ValueError) as problem:
        print(f"logic: {problem}", file=sys.stderr)
        return 1

    # A count above zero still exits 0: the row then fails on it, where a
    # non-zero exit would leave the row unmeasured.
    for name, count in counts:
        print(f"{name} = {count}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))

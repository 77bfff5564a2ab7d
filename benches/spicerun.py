#-------------------------------------------------------------------------------
# spicerun.py  Run an ngspice deck and read its figures
#-------------------------------------------------------------------------------
import math
import os
import re
import subprocess

_LINE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)\s*$")


def parse_figures(text, names):
    """Read 'name = number' lines for each wanted name (last one wins); missing or garbled -> ValueError."""
    found = {}
    for line in text.splitlines():
        match = _LINE.match(line)
        if match and match.group(1).lower() in names:
            found[match.group(1).lower()] = match.group(2)

    figures = {}
    for name in names:
        if name not in found:
            raise ValueError(f"missing figure {name}")
        try:
            value = float(found[name])
        except ValueError:
            raise ValueError(f"garbled figure {name} = {found[name]!r}") from None
        if not math.isfinite(value):
            raise ValueError(f"garbled figure {name} = {found[name]!r}")
        figures[name] = value
    return figures


def run(workdir, name, text):
    """Run one ngspice deck in workdir; its log must hold no error line."""
    path = os.path.join(workdir, name + ".sp")
    with open(path, "w") as f:
        f.write(text)
    result = subprocess.run(["ngspice", "-b", path], cwd=workdir, capture_output=True, text=True, timeout=600)
    log = result.stdout + result.stderr
    with open(os.path.join(workdir, name + ".log"), "w") as f:
        f.write(log)
    if result.returncode != 0:
        raise RuntimeError(f"ngspice {name}: exit {result.returncode}")
    bad = [line for line in log.splitlines() if re.match(r"^\s*(error|fatal)", line, re.I)]
    if bad:
        raise RuntimeError(f"ngspice {name}: {bad[0]}")
    return log

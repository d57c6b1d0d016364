"""Runs a plain bench deck on the schematic of tia_core while other rows use its extracted view.

Usage: python3 benches/core_schematic.py DECK [--post NAME] FIGURE [FIGURE ...]

signoff puts extracted cells first in its netlist, and ngspice keeps the first definition of a
subcircuit, so the core's schematic files are included ahead of $SIGNOFF_NETLIST. After the
operating point the deck reads a node that only the schematic's hierarchy has
(xdut.xcore.xamp.dp) and prints it as core_dp_v, so a run on the flat extracted core stops with an
error instead of giving a figure. With --post, `python3 -m esscat.post NAME` then reads the raw
files that the run wrote.
"""

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path.cwd()
CORE_SCHEMATIC = ["cells/core_amp.spice", "cells/follower.spice", "cells/load.spice",
                  "cells/tia_core.spice"]
MARKER = "core_dp_v"


def deck(path):
    lines = (ROOT / path).read_text().splitlines()
    bench = path.stem
    if not lines or not lines[0].startswith(f"{bench}:"):
        raise SystemExit(f"{path} does not start with its title line")
    body = [f"{bench}_schematic: {lines[0].split(':', 1)[1].strip()}, schematic of tia_core"]
    expanded = []
    for line in lines[1:]:
        if line.startswith(".include benches/"):
            expanded += (ROOT / line.split()[1]).read_text().splitlines()
        else:
            expanded.append(line)
    marked = False
    for line in expanded:
        if line.strip() == ".include cells/esscat.spice":
            body.append(f".include {os.environ['SIGNOFF_HEADER']}")
            body += [f".include {ROOT / name}" for name in CORE_SCHEMATIC]
            body.append(f".include {os.environ['SIGNOFF_NETLIST']}")
            body.append(f".include {ROOT / 'cells/esscat.spice'}")
        elif line.startswith(".include "):
            body.append(f".include {ROOT / line.split()[1]}")
        elif line.strip() == "op" and not marked:
            body += ["op", f"let {MARKER} = v(xdut.xcore.xamp.dp)", f"print {MARKER}"]
            marked = True
        else:
            body.append(line)
    if not marked:
        raise SystemExit(f"{path} has no operating point to mark the schematic view with")
    return "\n".join(body) + "\n"


def main(argv):
    if len(argv) < 3:
        print(__doc__.split("\n\n")[1], file=sys.stderr)
        return 2
    path, figures, post = Path(argv[1]), argv[2:], None
    if figures[:1] == ["--post"]:
        post, figures = figures[1], figures[2:]
    if not figures:
        print(__doc__.split("\n\n")[1], file=sys.stderr)
        return 2
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    name = f"{path.stem}_schematic"
    (folder / f"{name}.sp").write_text(deck(path))
    result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder,
                            capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(log)
    if result.returncode != 0 or re.search(r"^\s*Error", log, re.MULTILINE):
        print(f"{name}: ngspice failed; see {name}.log", file=sys.stderr)
        return 1
    if post:
        result = subprocess.run([sys.executable, "-m", "esscat.post", post], cwd=ROOT,
                                capture_output=True, text=True,
                                env={**os.environ, "SIGNOFF_DIR": str(folder)})
        (folder / f"{name}.post.log").write_text(result.stdout + result.stderr)
        if result.returncode != 0:
            print(f"{name}: esscat.post {post} failed; see {name}.post.log", file=sys.stderr)
            return 1
        log += result.stdout
    values = {}
    for figure in figures + [MARKER]:
        found = re.findall(rf"^{figure}\s*=\s*(\S+)\s*$", log, re.MULTILINE)
        if len(found) != 1:
            print(f"{name}: {figure} printed {len(found)} times, not once; see {name}.log",
                  file=sys.stderr)
            return 1
        values[figure] = float(found[0])
    print(f"{name}: tia_core simulated from {', '.join(CORE_SCHEMATIC)}")
    for figure, value in values.items():
        print(f"{figure} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))

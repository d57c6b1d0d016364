"""noise_a on the schematic of tia_core while every other row runs on its extracted view.

signoff puts extracted cells first in its netlist, and ngspice keeps the first definition of a
subcircuit, so the core's schematic files are included ahead of $SIGNOFF_NETLIST. The deck then
reads a node that only the schematic's hierarchy has (xdut.xcore.xamp.dp) and prints it, so a run
on the flat extracted core stops with an error instead of giving a figure.
"""

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path.cwd()
CORE_SCHEMATIC = ["cells/core_amp.spice", "cells/follower.spice", "cells/load.spice",
                  "cells/tia_core.spice"]
FIGURES = ("in_40m_pa", "core_dp_v")


def deck():
    lines = (ROOT / "benches/noise_a.sp").read_text().splitlines()
    if not lines[0].startswith("noise_a:"):
        raise SystemExit("benches/noise_a.sp does not start with its title line")
    body = []
    for line in lines[1:]:
        if line.strip() == ".include cells/esscat.spice":
            body.append(f".include {os.environ['SIGNOFF_HEADER']}")
            body += [f".include {ROOT / path}" for path in CORE_SCHEMATIC]
            body.append(f".include {os.environ['SIGNOFF_NETLIST']}")
            body.append(f".include {ROOT / 'cells/esscat.spice'}")
        elif line.startswith(".include "):
            body.append(f".include {ROOT / line.split()[1]}")
        elif line.strip() == "op":
            body += ["op", "let core_dp_v = v(xdut.xcore.xamp.dp)", "print core_dp_v"]
        else:
            body.append(line)
    return "\n".join(["noise_a_schematic: noise_a on the schematic of tia_core"] + body) + "\n"


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    (folder / "noise_schematic.sp").write_text(deck())
    result = subprocess.run(["ngspice", "-b", "noise_schematic.sp"], cwd=folder,
                            capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / "noise_schematic.log").write_text(log)
    values = {}
    for name in FIGURES:
        found = re.findall(rf"^{name}\s*=\s*(\S+)", log, re.MULTILINE)
        if result.returncode != 0 or len(found) != 1 or re.search(r"^Error", log, re.MULTILINE):
            print(f"noise_a_schematic: ngspice failed or printed no {name}; see noise_schematic.log",
                  file=sys.stderr)
            return 1
        values[name] = float(found[0])
    print("core view = schematic (cells/core_amp.spice, follower.spice, load.spice, tia_core.spice)")
    for name, value in values.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

"""Writes the README's results table from the values that `signoff run` left in build/.

Usage: python3 doc/results.py [values.csv]
"""

import csv
import sys
import tomllib
from collections import defaultdict

sys.path.insert(0, ".")
from esscat.measure import worst  # noqa: E402

CONFIGURATIONS = ("signoff/esscat.limits.toml", "signoff/esscat.toml")

# signoff names the view of the cells that stay schematic. tia_core is drawn, and every bench takes
# its extracted view but these, which read its devices or break its nets and so include its
# schematic.
SCHEMATIC_CORE = {"stability_a", "stability_b", "headroom", "noise_a_schematic", "swing_a", "swing_b"}


def view(bench, netlist):
    if netlist == "model":
        return "model"
    return "schematic" if bench in SCHEMATIC_CORE else "extracted core"


def rows():
    for path in CONFIGURATIONS:
        with open(path, "rb") as handle:
            yield from tomllib.load(handle).get("spec", [])


def limit_text(row):
    bounds = [f"at least {row['min']:g}"] if "min" in row else []
    bounds += [f"at most {row['max']:g}"] if "max" in row else []
    return " and ".join(bounds) + f" {row['unit']}"


def worst_of(values, row):
    if "min" in row and "max" in row:
        # the worst of a window is the value nearest either edge
        centre = 0.5 * (row["min"] + row["max"])
        where, _ = worst({key: -abs(value - centre) for key, value in values.items()}, "min")
        return where, values[where]
    return worst(values, "min" if "min" in row else "max")


def main(path):
    values = defaultdict(dict)
    netlists = {}
    with open(path, newline="") as handle:
        for record in csv.DictReader(handle):
            values[record["row"]][record["where"]] = float(record["value"])
            netlists[record["row"]] = record["netlist"]

    print("| row | limit | tt | worst | view | run |")
    print("|---|---|---|---|---|---|")
    for row in rows():
        name = row["name"]
        bench = row["figure"].split(".")[0]
        found = values.get(name)
        if not found:
            print(f"| {name} | {limit_text(row)} | not measured | not measured | | {bench} |")
            continue
        where, value = worst_of(found, row)
        typical = f"{len(found)} samples" if row.get("samples") else f"{found['tt']:.4g}" if "tt" in found else "not run"
        print(f"| {name} | {limit_text(row)} | {typical} | {value:.4g} ({where}) "
              f"| {view(bench, netlists[name])} | {bench} |")


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "build/signoff/esscat/spec/values.csv")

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
VIEWS = {"schematic": "schematic", "extracted": "extracted layout", "model": "model"}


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
    views = {}
    with open(path, newline="") as handle:
        for record in csv.DictReader(handle):
            values[record["row"]][record["where"]] = float(record["value"])
            views[record["row"]] = VIEWS.get(record["netlist"], record["netlist"])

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
        print(f"| {name} | {limit_text(row)} | {typical} | {value:.4g} ({where}) | {views[name]} | {bench} |")


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "build/signoff/esscat/spec/values.csv")

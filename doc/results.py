"""Results table of the README, from the values that a signoff run left in build/.

Usage: python3 doc/results.py [build/signoff/esscat/spec/values.csv] > table.md
"""

import csv
import sys
import tomllib
from collections import defaultdict

sys.path.insert(0, ".")
from esscat.measure import worst  # noqa: E402

LIMITS = "signoff/esscat.limits.toml"
VIEWS = {"schematic": "schematic", "extracted": "extracted layout", "model": "model"}


def limit_text(row):
    parts = []
    if "min" in row:
        parts.append(f"at least {row['min']:g}")
    if "max" in row:
        parts.append(f"at most {row['max']:g}")
    return " and ".join(parts) + f" {row['unit']}"


def main(path):
    with open(LIMITS, "rb") as handle:
        rows = tomllib.load(handle)["spec"]
    values = defaultdict(dict)
    views = {}
    with open(path, newline="") as handle:
        for record in csv.DictReader(handle):
            values[record["row"]][record["where"]] = float(record["value"])
            views[record["row"]] = VIEWS.get(record["netlist"], record["netlist"])

    print("| row | limit | tt | worst corner | view |")
    print("|---|---|---|---|---|")
    for row in rows:
        name = row["name"]
        found = values.get(name)
        if not found:
            print(f"| {name} | {limit_text(row)} | not measured | not measured | |")
            continue
        sense = "min" if "min" in row else "max"
        corners = {where: value for where, value in found.items() if "sample" not in where}
        samples = {where: value for where, value in found.items() if "sample" in where}
        if row.get("samples"):
            where, value = worst(samples, sense) if "min" not in row or "max" not in row else _two_sided(samples, row)
            print(f"| {name} | {limit_text(row)} | {len(samples)} samples | {value:.4g} ({where}) | {views[name]} |")
            continue
        typical = f"{corners['tt']:.4g}" if "tt" in corners else "not run"
        where, value = worst(corners, sense) if "min" not in row or "max" not in row else _two_sided(corners, row)
        print(f"| {name} | {limit_text(row)} | {typical} | {value:.4g} ({where}) | {views[name]} |")


def _two_sided(values, row):
    # the worst of a window is the value nearest either edge
    centre = 0.5 * (row["min"] + row["max"])
    distance = {where: -abs(value - centre) for where, value in values.items()}
    where, _ = worst(distance, "min")
    return where, values[where]


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "build/signoff/esscat/spec/values.csv")

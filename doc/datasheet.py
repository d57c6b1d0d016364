"""Writes the results table of doc/datasheet.md from the values that the runs left in build/.

Usage: python3 doc/datasheet.py [EXTRACTED_RUN] [SCHEMATIC_RUN] [MODEL_RECORDS]

EXTRACTED_RUN is the folder of `signoff run signoff/esscat.toml` (build/signoff/esscat),
SCHEMATIC_RUN that of `make schematic-view` (build/views/schematic) and MODEL_RECORDS that of
`make model-records` (build/model-records). Each part goes between its marker lines in
doc/datasheet.md, and a missing run or value stops the script.
"""

import csv
import json
import re
import sys
import tomllib
from collections import defaultdict
from pathlib import Path

sys.path.insert(0, ".")
from esscat.measure import worst  # noqa: E402

DATASHEET = Path("doc/datasheet.md")
README = Path("README.md")
README_BEGIN = "<!-- results summary: written by doc/datasheet.py, do not edit by hand -->"
README_END = "<!-- end of results summary -->"
BEGIN = "<!-- results table: written by doc/datasheet.py, do not edit by hand -->"
END = "<!-- end of results table -->"
RECORDS_BEGIN = "<!-- model records: copied by doc/datasheet.py from the summary of make model-records -->"
RECORDS_END = "<!-- end of model records -->"
CONFIGURATIONS = ("signoff/esscat.limits.toml", "signoff/esscat.toml")
CORNERS = ("tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot")

# These benches include the core's schematic in every run, because they break or read nets and
# devices inside it, so they have no extracted view.
SCHEMATIC_CORE = {"stability_a", "stability_b", "headroom", "noise_a_schematic", "swing_a", "swing_b"}

# These benches hold the driver alone, which is a schematic, and no core.
DRIVER_ALONE = {"driver_a", "driver_b"}

# rows that the model bench also measures on the model, by its printed name
MODEL_FIGURES = {
    "z_a": "z_a_dbohm", "z_b": "z_b_dbohm", "bw_a": "bw_a_mhz", "bw_b": "bw_b_mhz",
    "phase_a": "phase_shift_deg", "noise_a": "in_40m_pa", "noise_a_stretch": "in_40m_pa",
    "bw_a_stretch": "bw_a_mhz",
}


# fitted parameters of the model, by the model bench's printed name
MODEL_PARAMETERS = (
    ("bw_error_a_pct", "bw error A (%)"), ("bw_error_b_pct", "bw error B (%)"),
    ("rin_a_ohm", "rin_a (ohm)"), ("rin_b_ohm", "rin_b (ohm)"),
    ("vsw_a_mv", "vsw_a (mV)"), ("vsw_b_mv", "vsw_b (mV)"), ("gd_a", "gd_a"), ("gd_b", "gd_b"),
    ("fh_a_mhz", "fh_a (MHz)"), ("fh_b_mhz", "fh_b (MHz)"), ("vlim_mv", "vlim (mV)"),
    ("rdrv_ohm", "rdrv (ohm)"), ("idd_ma", "idd (mA)"),
)


class DatasheetError(RuntimeError):
    pass


def rows():
    for path in CONFIGURATIONS:
        with open(path, "rb") as handle:
            yield from tomllib.load(handle).get("spec", [])


def read_values(path):
    if not path.is_file():
        raise DatasheetError(f"{path} is missing; run the view first")
    values = defaultdict(dict)
    with open(path, newline="") as handle:
        for record in csv.DictReader(handle):
            values[record["row"]][record["where"]] = float(record["value"])
    return values


def read_status(path):
    if not path.is_file():
        raise DatasheetError(f"{path} is missing; run `signoff run signoff/esscat.toml` first")
    report = json.loads(path.read_text())
    return {item["name"]: item for item in report["checks"]["spec"]["items"]}


def read_model(folder):
    figures = defaultdict(dict)
    for corner in CORNERS:
        log = folder / "spec" / "model" / corner / "command.log"
        if not log.is_file():
            raise DatasheetError(f"{log} is missing")
        for name, value in re.findall(r"^(\w+) = (\S+)$", log.read_text(), re.MULTILINE):
            figures[name][corner] = float(value)
    return figures


def worst_of(values, row):
    if "min" in row and "max" in row:
        # the worst of a window is the value nearest either edge
        centre = 0.5 * (row["min"] + row["max"])
        where, _ = worst({key: -abs(value - centre) for key, value in values.items()}, "min")
        return where, values[where]
    return worst(values, "min" if "min" in row else "max")


def limit_text(row):
    bounds = [f"≥ {row['min']:g}"] if "min" in row else []
    bounds += [f"≤ {row['max']:g}"] if "max" in row else []
    return " and ".join(bounds) + f" {row['unit']}"


def cell(values, row):
    if not values:
        return None
    where, value = worst_of(values, row)
    expected = row.get("corners", CORNERS) if not (row.get("samples") or row.get("at")) else ()
    missing = [corner for corner in expected if corner not in values]
    if missing:
        return f"{value:.4g} ({where}), no value at {', '.join(missing)}"
    if row.get("samples"):
        return f"{value:.4g} ({where.replace('_sample_', ' sample ')}, {len(values)} samples)"
    if "tt" in values and len(values) > 1:
        return f"{values['tt']:.4g}, worst {value:.4g} ({where})"
    return f"{value:.4g} ({where})"


def status_text(row, item):
    if row.get("stretch"):
        return "stretch, gates nothing"
    if item is None:
        raise DatasheetError(f"row {row['name']} is not in the extracted run's report")
    if item["status"] == "pass":
        return "met"
    return "unmet, open" if item.get("pending") else f"unmet ({item['status']})"


def table(extracted, schematic):
    extracted_values = read_values(extracted / "spec" / "values.csv")
    schematic_values = read_values(schematic / "spec" / "values.csv")
    status = read_status(extracted / "report.json")
    model = read_model(extracted)

    lines = ["| row | limit | schematic | extracted core | model | status |",
             "|---|---|---|---|---|---|"]
    for row in rows():
        name = row["name"]
        bench = row["figure"].split(".")[0]
        if bench == "model":
            schematic_cell, extracted_cell = "model row", "model row"
            model_cell = cell(extracted_values.get(name), row) or "no value"
        elif bench in SCHEMATIC_CORE | DRIVER_ALONE:
            schematic_cell = cell(extracted_values.get(name), row) or "no value"
            extracted_cell = "driver alone" if bench in DRIVER_ALONE else "schematic core only"
            model_cell = ""
        else:
            schematic_cell = cell(schematic_values.get(name), row)
            if schematic_cell is None:
                schematic_cell = "not run" if row.get("samples") else "no value"
            extracted_cell = cell(extracted_values.get(name), row) or "no value"
            figure = MODEL_FIGURES.get(name)
            model_cell = cell(model.get(figure), {**row, "samples": None}) if figure else ""
            if figure and model_cell is None:
                raise DatasheetError(f"the model bench printed no {figure}")
        lines.append(f"| {name} | {limit_text(row)} | {schematic_cell} | {extracted_cell} "
                     f"| {model_cell or 'not modelled'} | {status_text(row, status.get(name))} |")

    lines += ["", "The model bench fitted these parameters at each corner (extracted core):", "",
              "| corner | " + " | ".join(label for _, label in MODEL_PARAMETERS) + " |",
              "|---" * (len(MODEL_PARAMETERS) + 1) + "|"]
    for corner in CORNERS:
        try:
            values = [f"{model[figure][corner]:.4g}" for figure, _ in MODEL_PARAMETERS]
        except KeyError as error:
            raise DatasheetError(f"the model bench printed no {error.args[0]} at {corner}") \
                from None
        lines.append(f"| {corner} | " + " | ".join(values) + " |")
    return "\n".join(lines)


def summary(extracted):
    """Short table for the README: each gating row's worst corner in the extracted run."""
    values = read_values(extracted / "spec" / "values.csv")
    status = read_status(extracted / "report.json")
    lines = ["| row | limit | worst corner | status | view |", "|---|---|---|---|---|"]
    for row in rows():
        if row.get("stretch"):
            continue
        name = row["name"]
        bench = row["figure"].split(".")[0]
        found = values.get(name)
        if found:
            where, value = worst_of(found, row)
            worst_cell = f"{value:.4g} ({where.replace('_sample_', ' sample ')})"
        else:
            worst_cell = "no value"
        view = ("model" if bench == "model" else
                "schematic core" if bench in SCHEMATIC_CORE else
                "driver alone, schematic" if bench in DRIVER_ALONE else "extracted core")
        lines.append(f"| {name} | {limit_text(row)} | {worst_cell} "
                     f"| {status_text(row, status.get(name))} | {view} |")
    return "\n".join(lines)


def records(folder):
    summary = folder / "summary.txt"
    if not summary.is_file():
        raise DatasheetError(f"{summary} is missing; run make model-records first")
    return f"```\n{summary.read_text().rstrip()}\n```"


def replace(text, begin, end, body):
    if text.count(begin) != 1 or text.count(end) != 1:
        raise DatasheetError(f"marker lines {begin} and {end} must each appear once")
    head, rest = text.split(begin)
    _, tail = rest.split(end)
    return f"{head}{begin}\n{body}\n{end}{tail}"


def main(argv):
    extracted = Path(argv[1] if len(argv) > 1 else "build/signoff/esscat")
    schematic = Path(argv[2] if len(argv) > 2 else "build/views/schematic")
    model_records = Path(argv[3] if len(argv) > 3 else "build/model-records")
    try:
        text = replace(DATASHEET.read_text(), BEGIN, END, table(extracted, schematic))
        text = replace(text, RECORDS_BEGIN, RECORDS_END, records(model_records))
        readme = replace(README.read_text(), README_BEGIN, README_END, summary(extracted))
        DATASHEET.write_text(text)
        README.write_text(readme)
    except DatasheetError as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))

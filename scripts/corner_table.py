import csv
import re
import sys
import tomllib
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from tt_config import read  # noqa: E402

CORNERS = ("tt", "ss_hot", "ss_cold", "ff_cold")

# benches whose figure comes from something other than a SPICE netlist
NOT_SPICE = {"logic": "RTL", "flow": "routed gates"}
MODEL_BENCH = "model"

LABELS = {"fclk_mhz": "{} MHz", "vin_fs": "{} FS", "temp": "{} C"}


def column(where):
    fields = where.split()
    labels = []
    index = 1
    while index < len(fields):
        name, _, value = fields[index].partition("=")
        if name == "sample" and not value and index + 1 < len(fields):
            labels.append(f"sample {fields[index + 1]}")
            index += 2
            continue
        labels.append(LABELS[name].format(value) if name in LABELS and value else fields[index])
        index += 1
    return fields[0], ", ".join(labels)


# CONFIGURATION
def benches_of_rows(config):
    """Row name to bench name, from the [[spec]] rows of the configuration and the limits file it includes."""
    if not Path(config).is_file():
        raise SystemExit(f"corner_table: {config} is missing")
    project, limits, _ = read(config)
    return {spec["name"]: spec["figure"].split(".")[0]
            for text in (limits, project) for spec in tomllib.loads(text).get("spec", [])}


# NETLISTS
def run_netlist(folder):
    """What the run in folder simulated, from the cell list at the head of its cells.spice."""
    path = folder / "cells.spice"
    if not path.is_file():
        raise SystemExit(f"corner_table: {path} is missing")
    extracted = []
    cells = 0
    for line in path.read_text().splitlines():
        if line.lower().startswith(".subckt"):
            cells += 1
        match = re.match(r"\*\s*(\S+), extracted\b", line)
        if match:
            extracted.append(match[1])
    if cells == 0:
        raise SystemExit(f"corner_table: {path} holds no subcircuit")
    if not extracted:
        return "schematic"
    return f"extracted {', '.join(extracted)}, schematic elsewhere"


def run_folder(spec, bench, where):
    folder = spec / bench / re.sub(r"[ =]+", "_", where.strip())
    if not folder.is_dir():
        raise SystemExit(f"corner_table: no run folder {folder} for '{where}'")
    return folder


def source(bench, netlists):
    if bench in NOT_SPICE:
        return NOT_SPICE[bench]
    netlist = " / ".join(sorted(netlists))
    return f"model, block runs on the {netlist}" if bench == MODEL_BENCH else netlist


# TABLE
def main(path, config):
    path = Path(path)
    if not path.is_file():
        raise SystemExit(f"corner_table: {path} is missing")
    with open(path, newline="") as handle:
        rows = list(csv.DictReader(handle))
    if not rows or not {"row", "where", "value", "unit", "netlist"} <= set(rows[0]):
        raise SystemExit(f"corner_table: {path} has no row, where, value, unit and netlist columns")
    benches = benches_of_rows(config)

    table = {}
    units = {}
    netlists = {}
    for number, row in enumerate(rows, start=2):
        if None in row or None in row.values():
            raise SystemExit(f"corner_table: {path}:{number}: wrong number of fields")
        try:
            value = float(row["value"])
        except ValueError:
            raise SystemExit(f"corner_table: {path}:{number}: not a number in '{row['value']}'") from None
        corner, rest = column(row["where"])
        if corner not in CORNERS:
            raise SystemExit(f"corner_table: unknown corner in '{row['where']}'")
        if row["row"] not in benches:
            raise SystemExit(f"corner_table: row {row['row']} is not in {config}")
        bench = benches[row["row"]]
        if bench not in NOT_SPICE:
            netlists.setdefault(row["row"], set()).add(run_netlist(run_folder(path.parent, bench, row["where"])))
        entry = f"{value:.4g}" + (f" ({rest})" if rest else "")
        table.setdefault(row["row"], {}).setdefault(corner, []).append(entry)
        units[row["row"]] = row["unit"]

    print("| row | unit | source | " + " | ".join(CORNERS) + " |")
    print("|---|---|---|" + "---|" * len(CORNERS))
    for name, cells in table.items():
        values = " | ".join("<br>".join(cells.get(corner, ["-"])) for corner in CORNERS)
        print(f"| {name} | {units[name]} | {source(benches[name], netlists.get(name, set()))} | {values} |")


if __name__ == "__main__":
    if len(sys.argv) not in (2, 3):
        raise SystemExit("usage: python3 scripts/corner_table.py build/signoff/lirette/spec/values.csv "
                         "[signoff/lirette.toml]")
    main(sys.argv[1], sys.argv[2] if len(sys.argv) == 3 else "signoff/lirette.toml")

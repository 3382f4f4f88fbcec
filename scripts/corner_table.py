import csv
import sys
from pathlib import Path

CORNERS = ("tt", "ss_hot", "ss_cold", "ff_cold")

# what each row's figure comes from, schematic where not named
SOURCES = {
    "sndr_model": "model", "sndr_model_mismatch": "model", "sndr_model_stretch": "model",
    "rms_agreement": "model and extracted first integrator, schematic elsewhere",
    "i1_settle": "extracted first integrator",
    "powerdown_current": "extracted first integrator, schematic elsewhere",
    **{row: "extracted first integrator, schematic elsewhere" for row in (
        "function_tt", "function_corners", "startup_cm", "startup_swing", "startup_cm_mismatch", "power_fast",
        "power_slow")},
    "logic_bench": "RTL", "logic_reset": "RTL", "flow_setup": "routed gates", "flow_hold": "routed gates",
    "flow_violations": "routed gates",
}


LABELS = {"fclk_mhz": "{} MHz", "vin_fs": "{} FS", "temp": "{} C"}


def column(where):
    fields = where.split()
    labels = []
    for field in fields[1:]:
        name, _, value = field.partition("=")
        labels.append(LABELS[name].format(value) if name in LABELS and value else field)
    return fields[0], ", ".join(labels)


def main(path):
    path = Path(path)
    if not path.is_file():
        raise SystemExit(f"corner_table: {path} is missing")
    with open(path, newline="") as handle:
        rows = list(csv.DictReader(handle))
    if not rows or not {"row", "where", "value", "unit", "netlist"} <= set(rows[0]):
        raise SystemExit(f"corner_table: {path} has no row, where, value, unit and netlist columns")

    table = {}
    units = {}
    for row in rows:
        corner, rest = column(row["where"])
        if corner not in CORNERS:
            raise SystemExit(f"corner_table: unknown corner in '{row['where']}'")
        value = float(row["value"])
        entry = f"{value:.4g}" + (f" ({rest})" if rest else "")
        table.setdefault(row["row"], {}).setdefault(corner, []).append(entry)
        units[row["row"]] = row["unit"]

    print("| row | unit | source | " + " | ".join(CORNERS) + " |")
    print("|---|---|---|" + "---|" * len(CORNERS))
    for name, cells in table.items():
        values = " | ".join("<br>".join(cells.get(corner, ["-"])) for corner in CORNERS)
        print(f"| {name} | {units[name]} | {SOURCES.get(name, 'schematic')} | {values} |")


if __name__ == "__main__":
    if len(sys.argv) != 2:
        raise SystemExit("usage: python3 scripts/corner_table.py build/signoff/lirette/spec/values.csv")
    main(sys.argv[1])

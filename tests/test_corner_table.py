import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "scripts" / "corner_table.py"

CONFIG = """\
include = "signoff/limits.toml"

[[spec]]
name = "residue_held"
figure = "model.residue_held_fraction"
"""

LIMITS = """\
[[spec]]
name = "startup_cm"
figure = "loop.cm_error_mv"

[[spec]]
name = "ota1_pm"
figure = "ota1_ac.pm_deg"

[[spec]]
name = "logic_bench"
figure = "logic.failures"
"""

EXTRACTED = "* The cells of bench {bench}\n* integrator1, extracted by the project\n* integrator1\n" \
            ".subckt integrator1 a b\n.ends integrator1\n* bias\n.subckt bias a b\n.ends bias\n"
SCHEMATIC = "* The cells of bench {bench}\n* bias\n.subckt bias a b\n.ends bias\n"

VALUES = [
    ("startup_cm", "tt fclk_mhz=25.6", "5.2", "mV"),
    ("startup_cm", "ss_cold fclk_mhz=6.4", "3.3", "mV"),
    ("startup_cm", "tt fclk_mhz=25.6 sample 2", "6.8", "mV"),
    ("ota1_pm", "ss_cold", "63.2", "deg"),
    ("residue_held", "tt fclk_mhz=25.6", "1.04", ""),
    ("logic_bench", "tt", "0", ""),
]


def make_project(folder, loop_cells=EXTRACTED):
    (folder / "signoff").mkdir()
    (folder / "signoff" / "lirette.toml").write_text(CONFIG)
    (folder / "signoff" / "limits.toml").write_text(LIMITS)
    spec = folder / "build" / "spec"
    runs = {
        ("loop", "tt_fclk_mhz_25.6"): loop_cells, ("loop", "ss_cold_fclk_mhz_6.4"): loop_cells,
        ("loop", "tt_fclk_mhz_25.6_sample_2"): loop_cells, ("ota1_ac", "ss_cold"): SCHEMATIC,
        ("model", "tt_fclk_mhz_25.6"): EXTRACTED, ("logic", "tt"): "* The cells of bench logic",
    }
    for (bench, where), text in runs.items():
        (spec / bench / where).mkdir(parents=True)
        (spec / bench / where / "cells.spice").write_text(text.format(bench=bench))
    lines = ["row,where,value,unit,netlist"] + [",".join(row) + ",schematic" for row in VALUES]
    (spec / "values.csv").write_text("\n".join(lines) + "\n")
    return spec


def run(folder):
    return subprocess.run([sys.executable, str(SCRIPT), "build/spec/values.csv", "signoff/lirette.toml"],
                          cwd=folder, capture_output=True, text=True)


def sources(output):
    table = {}
    for line in output.splitlines()[2:]:
        cells = [cell.strip() for cell in line.strip("|").split("|")]
        table[cells[0]] = (cells[2], cells[3:])
    return table


def test_each_row_names_the_netlist_of_its_runs(tmp_path):
    make_project(tmp_path)
    result = run(tmp_path)
    assert result.returncode == 0, result.stderr
    table = sources(result.stdout)
    assert table["startup_cm"][0] == "extracted integrator1, schematic elsewhere"
    assert table["ota1_pm"][0] == "schematic"
    assert table["residue_held"][0] == "model, block runs on the extracted integrator1, schematic elsewhere"
    assert table["logic_bench"][0] == "RTL"
    assert "6.8 (25.6 MHz, sample 2)" in table["startup_cm"][1][0]
    assert table["startup_cm"][1][2] == "3.3 (6.4 MHz)"


def test_schematic_loop_is_named_schematic(tmp_path):
    make_project(tmp_path, loop_cells=SCHEMATIC)
    result = run(tmp_path)
    assert result.returncode == 0, result.stderr
    assert sources(result.stdout)["startup_cm"][0] == "schematic"


def test_missing_cell_list_fails(tmp_path):
    spec = make_project(tmp_path)
    (spec / "loop" / "ss_cold_fclk_mhz_6.4" / "cells.spice").unlink()
    result = run(tmp_path)
    assert result.returncode != 0
    assert "cells.spice is missing" in result.stderr


def test_missing_run_folder_fails(tmp_path):
    spec = make_project(tmp_path)
    (spec / "loop" / "tt_fclk_mhz_25.6_sample_2" / "cells.spice").unlink()
    (spec / "loop" / "tt_fclk_mhz_25.6_sample_2").rmdir()
    result = run(tmp_path)
    assert result.returncode != 0
    assert "no run folder" in result.stderr


@pytest.mark.parametrize("garble", [
    lambda text: text.replace("row,where", "row;where"),
    lambda text: text.replace("5.2", "5,2"),
])
def test_garbled_values_fail(tmp_path, garble):
    spec = make_project(tmp_path)
    path = spec / "values.csv"
    path.write_text(garble(path.read_text()))
    assert run(tmp_path).returncode != 0


def test_row_missing_from_configuration_fails(tmp_path):
    make_project(tmp_path)
    (tmp_path / "signoff" / "limits.toml").write_text(LIMITS.replace("startup_cm", "other_row"))
    result = run(tmp_path)
    assert result.returncode != 0
    assert "startup_cm" in result.stderr

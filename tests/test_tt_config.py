import re
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import progress  # noqa: E402

SCRIPT = ROOT / "scripts" / "tt_config.py"


def run(source, target, cwd=ROOT):
    return subprocess.run([sys.executable, str(SCRIPT), str(source), str(target)], capture_output=True, text=True,
                          cwd=cwd)


def test_make_tt_judges_only_the_rows_of_its_own_run(tmp_path):
    target = tmp_path / "tt.toml"
    done = run(ROOT / "signoff" / "lirette.toml", target)
    assert done.returncode == 0, done.stderr
    config = tomllib.loads(target.read_text())
    assert [corner["name"] for corner in config["corner"]] == ["tt"]
    rows = {row["name"]: row for row in config["spec"]}
    assert set(rows) == {"function_corners", "startup_cm", "startup_swing", "power_fast"}
    assert all(row["at"] == {"fclk_mhz": 25.6} for row in rows.values())
    assert "power_slow" not in rows and "function_tt" not in rows
    # each limit as the limits file gives it
    limits = {row["name"]: row for row in tomllib.loads((ROOT / "signoff" / "lirette.limits.toml").read_text())["spec"]}
    for name, row in rows.items():
        assert {key: row.get(key) for key in ("figure", "min", "max")} == \
               {key: limits[name].get(key) for key in ("figure", "min", "max")}
    assert [bench["name"] for bench in config["bench"]] == ["loop"]
    assert config["bench"][0]["cell"][0] == "integrator1"
    assert "fault" not in config and "include" not in config


def test_a_limits_file_without_a_row_fails(tmp_path):
    limits = (ROOT / "signoff" / "lirette.limits.toml").read_text()
    cut = re.sub(r'(?ms)^\[\[spec\]\]\nname = "startup_swing".*?(?=^\[)', "", limits)
    assert cut != limits
    (tmp_path / "signoff").mkdir()
    (tmp_path / "signoff" / "lirette.limits.toml").write_text(cut)
    (tmp_path / "signoff" / "lirette.toml").write_text((ROOT / "signoff" / "lirette.toml").read_text())
    done = run(tmp_path / "signoff" / "lirette.toml", tmp_path / "tt.toml", cwd=tmp_path)
    assert done.returncode != 0
    assert "no row startup_swing" in done.stderr
    assert not (tmp_path / "tt.toml").exists()


def test_progress_reads_the_cycles_from_ngspice_reference_lines(tmp_path):
    folder = tmp_path / "loop" / "tt_fclk_mhz_25.6"
    folder.mkdir(parents=True)
    # ngspice rewrites the line with carriage returns; 3 clock periods pass before enable
    (folder / "loop_attempt1.log").write_bytes(
        b"Initial Transient Solution\r\n Reference value :  1.00000e-07\r Reference value :  2.00000e-06\r")
    assert progress.report(tmp_path / "loop", 25.6) == ["tt_fclk_mhz_25.6 attempt1: cycle 48 of 144"]
    (folder / "loop_attempt2.log").write_bytes(b"Initial Transient Solution\r\n")
    assert progress.report(tmp_path / "loop", 25.6) == ["tt_fclk_mhz_25.6 attempt1: cycle 48 of 144"]

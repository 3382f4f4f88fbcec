import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "scripts" / "extracted_loop_config.py"


def run(source, target):
    return subprocess.run([sys.executable, str(SCRIPT), str(source), str(target)], capture_output=True, text=True)


def test_only_the_loop_bench_gets_the_extracted_integrator(tmp_path):
    target = tmp_path / "loop_extracted.toml"
    assert run(ROOT / "signoff" / "lirette.toml", target).returncode == 0
    source = (ROOT / "signoff" / "lirette.toml").read_text().splitlines()
    written = target.read_text().splitlines()[1:]
    changed = [(a, b) for a, b in zip(source, written) if a != b]
    assert len(source) == len(written)
    assert len(changed) == 1
    assert changed[0][1] == changed[0][0].replace('cell = [', 'cell = ["integrator1", ', 1)
    loop = "\n".join(written).split('name = "loop"')[1].split("[[")[0]
    assert '"integrator1"' in loop


def test_a_configuration_without_a_loop_bench_fails(tmp_path):
    source = tmp_path / "other.toml"
    source.write_text('[[bench]]\nname = "i1_settle"\ndeck = "benches/i1_settle.sp"\n')
    done = run(source, tmp_path / "out.toml")
    assert done.returncode != 0
    assert "expected one loop bench" in done.stderr
    assert not (tmp_path / "out.toml").exists()

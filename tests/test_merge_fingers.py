import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "scripts" / "merge_fingers.py"
CASES = ROOT / "tests" / "cases"
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))

sys.path.insert(0, str(ROOT / "scripts"))
import merge_fingers  # noqa: E402


def run(source, target):
    return subprocess.run([sys.executable, str(SCRIPT), str(source), str(target)], capture_output=True, text=True)


def devices(path):
    return [line.split() for line in path.read_text().splitlines() if line.startswith("X")]


def params(fields):
    return dict(item.split("=", 1) for item in fields[6:] if "=" in item)


def test_fingers_of_one_transistor_become_one_device(tmp_path):
    target = tmp_path / "merged.spice"
    done = run(CASES / "fingers.spice", target)
    assert done.returncode == 0, done.stderr
    assert "7 transistor fingers merged into 4 devices, 1 shorted MIM dummies left out" in done.stdout
    merged = {fields[0]: fields for fields in devices(target)}
    # three fingers of 2 um, the middle one drawn with drain and source the other way round
    tail = merged["X1"]
    assert tail[1:6] == ["d", "g", "s", "b", "sg13_lv_pmos"]
    tail_params = params(tail)
    assert tail_params["w"] == "2u" and tail_params["m"] == "3" and tail_params["l"] == "0.5u"
    assert "ng" not in tail_params
    # each of the m copies holds a third of the fingers' junctions on each net
    assert merge_fingers.parse_value(tail_params["ad"]) == pytest.approx((0.8 + 0.5 + 0.8) / 3 * 1e-12)
    assert merge_fingers.parse_value(tail_params["as"]) == pytest.approx((0.5 + 0.8 + 0.5) / 3 * 1e-12)
    assert merge_fingers.parse_value(tail_params["pd"]) == pytest.approx((4.8 + 2.5 + 4.8) / 3 * 1e-6)
    assert merge_fingers.parse_value(tail_params["ps"]) == pytest.approx((2.5 + 4.8 + 2.5) / 3 * 1e-6)
    # another gate, another length or another finger width stays a device of its own, without m
    assert "m" not in params(merged["X4"]) and params(merged["X4"])["w"] == "2u"
    assert params(merged["X5"])["l"] == "1u"
    assert params(merged["X6"])["w"] == "3u"
    # the MIM with two nets stays, the shorted dummy goes, and the wiring capacitance is copied unchanged
    text = target.read_text()
    assert "X7 top bot cap_cmim l=5u w=5u" in text
    assert "X8 b b cap_cmim" not in text
    assert "Cw0 d g 1.5e-15" in text and "Cw1 s b 2e-16" in text
    assert text.splitlines()[1] == ".subckt cell d g s b top bot"
    assert text.rstrip().endswith(".ends cell")


def test_a_netlist_with_multipliers_or_no_subcircuit_fails(tmp_path):
    source = tmp_path / "m.spice"
    source.write_text(".subckt cell d g s b\nX1 d g s b sg13_lv_nmos ad=1p pd=1u as=1p ps=1u w=1u l=1u m=2\n.ends\n")
    done = run(source, tmp_path / "out.spice")
    assert done.returncode != 0 and "m or ng already set" in done.stderr
    source.write_text("X1 d g s b sg13_lv_nmos ad=1p pd=1u as=1p ps=1u w=1u l=1u\n")
    done = run(source, tmp_path / "out.spice")
    assert done.returncode != 0 and "no .subckt" in done.stderr
    assert not (tmp_path / "out.spice").exists()


@pytest.mark.skipif(shutil.which("ngspice") is None, reason="needs ngspice")
def test_merged_device_carries_the_fingers_current_and_charge(tmp_path):
    """The merged transistors and their separate fingers give the same drain current at the kit's tt corner, at
    rest and while the gate steps, where the gate-drain charge shows."""
    merged = tmp_path / "merged.spice"
    assert run(CASES / "fingers.spice", merged).returncode == 0
    shutil.copy(PDK_ROOT / "ihp-sg13g2/libs.tech/ngspice/.spiceinit", tmp_path / ".spiceinit")
    fingers = (CASES / "fingers.spice").read_text().replace(".subckt cell", ".subckt apart").replace(".ends cell", ".ends apart")
    deck = f"""* separate fingers against the merged device
.lib {PDK_ROOT}/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib {PDK_ROOT}/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
{fingers}
.include {merged}
Xa da g s vdd top bot apart
Xm dm g s vdd top bot cell
Vda da 0 0.2
Vdm dm 0 0.2
Vg g 0 pulse(0.4 0.9 1n 50p 50p 1n 3n)
Vs s 0 1.2
Vb vdd 0 1.2
Vt top 0 0
Vbot bot 0 0
.tran 1p 3n
.control
run
meas tran dc_a find i(vda) at=0.9n
meas tran dc_m find i(vdm) at=0.9n
meas tran edge_a find i(vda) at=1.03n
meas tran edge_m find i(vdm) at=1.03n
meas tran q_a integ i(vda) from=0.95n to=1.2n
meas tran q_m integ i(vdm) from=0.95n to=1.2n
.endc
.end
"""
    (tmp_path / "t.sp").write_text(deck)
    done = subprocess.run(["ngspice", "-b", "t.sp"], cwd=tmp_path, capture_output=True, text=True,
                          env={**os.environ, "PDK": "ihp-sg13g2"})
    values = {}
    for line in done.stdout.splitlines():
        fields = line.split()
        if len(fields) >= 3 and fields[1] == "=" and fields[0].split("_")[0] in ("dc", "edge", "q"):
            values[fields[0]] = float(fields[2])
    assert set(values) == {f"{name}_{side}" for name in ("dc", "edge", "q") for side in "am"}, done.stdout + done.stderr
    assert abs(values["dc_a"]) > 1e-5
    for name in ("dc", "edge", "q"):
        assert values[f"{name}_m"] == pytest.approx(values[f"{name}_a"], rel=1e-6), name

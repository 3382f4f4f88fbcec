import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import power_blocks  # noqa: E402


def test_every_block_with_a_supply_pin_gets_its_own_ammeter():
    text = (ROOT / "cells" / "lirette.spice").read_text()
    body, names = power_blocks.blocks_cell(text)
    assert names == ["bias", "seq", "rstb", "clk", "i1", "i2", "add", "cmp", "buf1"]
    for name in names:
        assert f"Vp{name} vdd vdd_{name} 0" in body
    # the same instances, each with its vdd pin renamed and nothing else changed
    original = re.search(r"(?ms)^\.subckt lirette .*?^\.ends lirette$", text)[0].splitlines()
    changed = [line for line in body.splitlines() if not line.startswith("Vp")]
    assert len(changed) == len(original)
    for before, after in zip(original, changed):
        if before.startswith(".subckt") or before.startswith(".ends"):
            assert after == before.replace("lirette", "lirette_blocks", 1)
        elif before.startswith("X") and not before.startswith("XC") and "vdd" in before.split()[1:]:
            name = before.split()[0][1:].lower()
            assert after.split() == [f"vdd_{name}" if i == before.split().index("vdd") else field
                                     for i, field in enumerate(before.split())]
        else:
            assert after == before
    # the decoupling capacitors stay on vss, with no ammeter
    assert "XCvcm vcm vss" in body


def test_deck_edit_keeps_the_loop_and_adds_the_measures():
    text = (ROOT / "benches" / "loop.sp").read_text()
    body, names = power_blocks.blocks_cell((ROOT / "cells" / "lirette.spice").read_text())
    edited = power_blocks.editor(names, body)(text)
    assert re.search(r"(?m)^Xdut .* lirette_blocks$", edited)
    assert ".subckt lirette_blocks" in edited and edited.rstrip().endswith(".end")
    for name in names:
        assert f"meas tran block_{name} avg i(v.xdut.vp{name})" in edited
    assert edited.count("wrdata loop.txt") == 1

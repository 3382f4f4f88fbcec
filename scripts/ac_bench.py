import re
import sys
from pathlib import Path

from model_bench import Bench, BenchFailure

FIGURES = ["gain_db", "pm_deg", "cm_pm_deg"]

# A loop gain that never crosses 0 dB leaves its crossover measure unfound, and the deck then keeps a margin of -820
# deg for that case. A gmin step that fails before another step finds the operating point is a warning.
TOLERATED = re.compile(r"^Error: measure\s+\w+\s+(find|when)\(\w+\)\s*: out of interval|"
                       r"^\s*meas ac \w+ .* failed!\s*$|^Warning: (Dynamic|True) gmin stepping failed")


def probe_netlist(bench, cell):
    """Writes the sign-off netlist with the cell's common-mode switch Xrs ending on ctrlx instead of ctrl.

    The deck's probe Vcmf then closes the loop from ctrlx to ctrl, in series with the switch, so the switch's
    on-resistance with the sinks' gates lies inside the measured loop.
    """
    text = bench.netlist.read_text()
    body = re.search(rf"(?ims)^\.subckt\s+{cell}\s.*?^\.ends\b", text)
    if body is None:
        raise BenchFailure(f"{cell} is not in {bench.netlist}")
    changed, count = re.subn(r"(?im)^(Xrs\s+cmfb\s+\S+\s+)ctrl(\s)", r"\1ctrlx\2", body[0])
    if count != 1:
        raise BenchFailure(f"{cell}: expected one switch Xrs from cmfb to ctrl, found {count}")
    probe = bench.folder / "probe_netlist.spice"
    probe.write_text(text[:body.start()] + changed + text[body.end():])
    bench.netlist = probe


def main(template, cell):
    bench = Bench()
    bench.tolerated = TOLERATED
    probe_netlist(bench, cell)
    figures = bench.figures(template, FIGURES)
    log = (bench.folder / f"{Path(template).stem}.log").read_text()
    for line in log.splitlines():
        if re.match(r"\s*slow (low|high), phi\d", line):
            print(line.strip())
    for name in FIGURES:
        print(f"{name} = {figures[name]:.6g}")
    return 0


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: ac_bench.py DECK CELL")
    try:
        sys.exit(main(sys.argv[1], sys.argv[2]))
    except BenchFailure as failure:
        print(f"ac_bench: {failure}", file=sys.stderr)
        sys.exit(1)

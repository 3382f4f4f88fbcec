import os
import re
import sys
from pathlib import Path

import loop_bench
from lirette import loop_figures

ROOT = Path(__file__).resolve().parent.parent
TOP = ROOT / "cells" / "lirette.spice"


def blocks_cell(text):
    """cells/lirette.spice's top cell as lirette_blocks, each block's vdd pin behind an ammeter; the names."""
    match = re.search(r"(?ms)^\.subckt lirette (.*?)^\.ends lirette$", text)
    if not match:
        raise SystemExit(f"power_blocks: {TOP} has no subcircuit lirette")
    lines = match.group(0).splitlines()
    out, names = [], []
    for line in lines:
        fields = line.split()
        if line.startswith("X") and "vdd" in fields[1:] and not line.startswith("XC"):
            name = fields[0][1:].lower()
            line = re.sub(r"(?<=\s)vdd(?=\s)", f"vdd_{name}", line, count=1)
            out.append(f"Vp{name} vdd vdd_{name} 0")
            names.append(name)
        out.append(line)
    body = "\n".join(out).replace(".subckt lirette ", ".subckt lirette_blocks ", 1)
    body = body.replace(".ends lirette", ".ends lirette_blocks")
    if not names:
        raise SystemExit("power_blocks: no block instance with a vdd pin")
    return body, names


PINS = (("vdd", "Vdd", -1), ("vrefp", "Vrps", -1), ("vrefn", "Vrns", -1), ("vcm", "Vcms", -1), ("ibias", "Vbm", 1))


def editor(names, body):
    """The loop deck with lirette_blocks in place of lirette, and the measures of the block and pin currents."""
    def edit(text):
        text = re.sub(r"(?m)^(Xdut .*) lirette$", r"\1 lirette_blocks", text, count=1)
        if not re.search(r"(?m)^Xdut .* lirette_blocks$", text):
            raise SystemExit("power_blocks: the loop deck has no Xdut ... lirette line")
        saves = " ".join(f"i(v.xdut.vp{name})" for name in names)
        text = text.replace("+ i(Vdd) i(Vrps)", f"+ {saves} i(Vdd) i(Vrps)", 1)
        lines = [f"let pb_from = tenablev + {loop_figures.FIRST_CYCLE}/fclk",
                 f"let pb_to = tenablev + {loop_figures.LAST_CYCLE}/fclk"]
        window = "from=$&pb_from to=$&pb_to"
        # a block's ammeter carries its current from vdd into the block, so it reads positive
        lines += [f"meas tran block_{name} avg i(v.xdut.vp{name}) {window}" for name in names]
        lines += [f"meas tran pin_{pin} avg i({source}) {window}" for pin, source, _ in PINS]
        lines += [f"echo \"block_{name}_ua $&block_{name}\" >> power_blocks.txt" for name in names]
        lines += [f"echo \"pin_{pin}_ua $&pin_{pin}\" >> power_blocks.txt" for pin, _, _ in PINS]
        if "wrdata loop.txt" not in text or "\n.end\n" not in text:
            raise SystemExit("power_blocks: the loop deck no longer has the lines that this bench edits")
        text = text.replace("wrdata loop.txt", "\n".join(lines) + "\nwrdata loop.txt", 1)
        return text.replace("\n.end\n", "\n" + body + "\n.end\n")
    return edit


def main():
    """Power by block: the loop run of the loop bench with each block's supply pin behind an ammeter of its own.

    Run by signoff as a command bench (make power writes its configuration, scripts/power_config.py). The deck is
    benches/loop.sp with the modulator's top cell taken from cells/lirette.spice, renamed lirette_blocks, and every
    block instance that has a vdd pin fed through a 0 V source; the circuit is otherwise the same. The bench prints each
    block's mean supply current over the loop figures' window (cycles 64 to 144 after enable), the reference, vcm and
    ibias pins' currents, and the total power as the loop bench computes it."""
    folder = Path(os.environ["SIGNOFF_DIR"])
    body, names = blocks_cell(TOP.read_text())
    (folder / "power_blocks.txt").unlink(missing_ok=True)
    number = loop_bench.simulate(folder, Path(os.environ["SIGNOFF_HEADER"]), Path(os.environ["SIGNOFF_NETLIST"]),
                                 editor(names, body))
    if number is None:
        return 1
    table = folder / "power_blocks.txt"
    if not table.is_file():
        print(f"power_blocks: {table} is missing", file=sys.stderr)
        return 1
    signs = {f"block_{name}_ua": 1 for name in names} | {f"pin_{pin}_ua": sign for pin, _, sign in PINS}
    values = {}
    for line in table.read_text().splitlines():
        fields = line.split()
        try:
            values[fields[0]] = signs[fields[0]] * 1e6 * float(fields[1])
        except (IndexError, KeyError, ValueError):
            print(f"power_blocks: unparsed line {line!r}", file=sys.stderr)
            return 1
    if set(values) != set(signs):
        print(f"power_blocks: figures missing: {sorted(set(signs) - set(values))}", file=sys.stderr)
        return 1
    for name, value in values.items():
        print(f"{name} = {value:.6g}")
    print(f"blocks_sum_ua = {sum(values[f'block_{name}_ua'] for name in names):.6g}")
    return loop_figures.report(folder, {"solver_attempts": number}, prefix="power_blocks")


if __name__ == "__main__":
    sys.exit(main())

"""Writes a copy of a sign-off configuration whose loop bench also lists integrator1, so that signoff hands the
loop deck the first integrator's extracted netlist in place of its schematic. CI's loop runs keep the schematic,
since fifteen runs with the extracted netlist do not fit CI's budget (note "Time step of the loop bench")."""
import re
import sys
from pathlib import Path


def with_extracted_integrator(text):
    blocks = re.split(r"(?m)^(?=\[\[)", text)
    changed = 0
    for index, block in enumerate(blocks):
        if block.startswith("[[bench]]") and re.search(r'(?m)^name = "loop"$', block):
            block, count = re.subn(r'(?m)^cell = \[(?!"integrator1")', 'cell = ["integrator1", ', block)
            blocks[index], changed = block, changed + count
    if changed != 1:
        raise SystemExit(f"extracted_loop_config: expected one loop bench with a cell list, found {changed}")
    return "".join(blocks)


def main():
    source, target = map(Path, sys.argv[1:3])
    text = with_extracted_integrator(source.read_text())
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text(f"# Written by scripts/extracted_loop_config.py from {source}; not committed.\n" + text)


if __name__ == "__main__":
    main()

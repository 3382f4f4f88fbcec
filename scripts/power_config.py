import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from tt_config import blocks, name_of, project_part, read  # noqa: E402

USAGE = "Usage: python3 scripts/power_config.py signoff/lirette.toml build/power.toml"


def main():
    """Writes the configuration of `make power`: the loop run at the typical corner, 25.6 MHz and +0.5 of full scale,
    with every block's supply current measured apart (scripts/power_blocks.py).

    It holds the limits file's typical corner and no row, since the figures go to the datasheet's power table and the
    rows of power are judged by `make signoff`. The cells and the loop bench's cell list come from the project's
    configuration, so the first integrator is its extracted netlist as in the loop bench."""
    if len(sys.argv) != 3:
        raise SystemExit(USAGE)
    source, target = map(Path, sys.argv[1:3])
    project, limits, included = read(source)
    kept = [block for block in blocks(limits)
            if not block.startswith("[[spec]]") and not (block.startswith("[[corner]]") and name_of(block) != "tt")]
    bench = project_part(project)
    bench, count = re.subn(r'(?m)^name = "loop"\ncommand = "[^"]+"$',
                           'name = "power_blocks"\ncommand = "PYTHONPATH=. python3 scripts/power_blocks.py"',
                           bench)
    if count != 1:
        raise SystemExit("power_config: the loop bench's name and command lines are not as expected")
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text(f"# Written by scripts/power_config.py from {source} and {included}; not committed.\n"
                      'name = "lirette-power"\n' + "".join(kept) + "\n" + bench)


if __name__ == "__main__":
    main()

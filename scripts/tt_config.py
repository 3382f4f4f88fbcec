import re
import sys
from pathlib import Path

USAGE = "Usage: python3 scripts/tt_config.py signoff/lirette.toml build/tt.toml"

ROWS = ("function_corners", "startup_cm", "startup_swing", "power_fast")
POINT = "at = {fclk_mhz = 25.6}"


def blocks(text):
    """The text cut before each table header, so that a block is its header and the lines under it."""
    return re.split(r"(?m)^(?=\[)", text)


def name_of(block):
    match = re.search(r'(?m)^name = "([^"]+)"$', block)
    return match[1] if match else None


def limits_part(text):
    kept, found = [], []
    for block in blocks(text):
        if block.startswith("[[corner]]") and name_of(block) != "tt":
            continue
        if block.startswith("[[spec]]"):
            if name_of(block) not in ROWS:
                continue
            if not re.search(r"(?m)^figure = \"loop\.", block):
                raise SystemExit(f"tt_config: row {name_of(block)} is not a loop row")
            if re.search(r"(?m)^samples = ", block):
                raise SystemExit(f"tt_config: row {name_of(block)} has mismatch samples")
            block, count = re.subn(r"(?m)^at = \{[^}]*\}$", POINT, block)
            if count != 1:
                raise SystemExit(f"tt_config: row {name_of(block)} has no single at line")
            found.append(name_of(block))
        kept.append(block)
    missing = sorted(set(ROWS) - set(found))
    if missing:
        raise SystemExit(f"tt_config: the limits file has no row {', '.join(missing)}")
    return "".join(kept)


def project_part(text):
    kept = []
    for block in blocks(text):
        if block.startswith(("[[spec]]", "[[fault]]")):
            continue
        if block.startswith("[[bench]]") and name_of(block) != "loop":
            continue
        if block.startswith("[[bench]]") and not re.search(r'(?m)^cell = \["integrator1", ', block):
            raise SystemExit("tt_config: the loop bench does not list integrator1 first among its cells")
        kept.append(block)
    head, *rest = kept
    head, count = re.subn(r'(?m)^include = "[^"]+"\n', "", head)
    if count != 1:
        raise SystemExit("tt_config: the configuration has no single include line")
    if re.search(r"(?m)^\w", head):
        raise SystemExit("tt_config: the configuration has keys before its first table besides include")
    return head + "".join(rest)


def read(source):
    """The project's configuration and the limits file that it includes, as text, and that file's path."""
    project = Path(source).read_text()
    include = re.search(r'(?m)^include = "([^"]+)"$', project)
    if not include:
        raise SystemExit(f"{Path(sys.argv[0]).stem}: {source} includes no limits file")
    return project, Path(include[1]).read_text(), include[1]


def main():
    """Writes the configuration of `make tt`: the whole circuit once at the typical corner, 25.6 MHz and +0.5 of full
    scale, with both integrators' extracted netlists in the loop.

    The written file holds the limits file's typical corner and the rows that this one loop run makes, each with its
    limit as the limits file gives it and its clock rate narrowed to 25.6 MHz: function_corners, startup_cm,
    startup_swing and power_fast. Every other row needs another clock rate, input, corner or sample (power_slow
    is a 6.4 MHz row), so it is left to `make signoff`. From the project's configuration it takes the cells and
    the loop bench, which lists integrator1 and integrator2, so that the loop runs their extracted netlists."""
    if len(sys.argv) != 3:
        raise SystemExit(USAGE)
    source, target = map(Path, sys.argv[1:3])
    project, limits, included = read(source)
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text(f"# Written by scripts/tt_config.py from {source} and {included}; not committed.\n"
                      f'name = "lirette-tt"\n' + limits_part(limits) + "\n" + project_part(project))


if __name__ == "__main__":
    main()

import os
import re
import shlex
import shutil
import subprocess
import sys
from pathlib import Path

from lirette import loop_figures

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "loop.sp"
GATES = ROOT / "build" / "sequencer" / "sequencer.v"
CELL_VERILOG = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog"

# SOLVER SETTINGS
# ngspice now and then stalls with "timestep too small" at a time point that moves with the input, corner and
# solver. The same circuit is then run again with another trtol, a tighter reltol or the other sparse solver,
# each of which moves the time points. The attempts are counted and kept in the run folder.
ATTEMPTS = (
    ("as written", lambda options: options),
    ("trtol 30", lambda options: options.replace("trtol=20", "trtol=30")),
    ("reltol 1e-4", lambda options: options.replace("reltol=2e-4", "reltol=1e-4")),
    ("SPARSE solver", lambda options: options.replace(" klu", "")),
    ("SPARSE solver, reltol 1e-4", lambda options: options.replace(" klu", "").replace("reltol=2e-4", "reltol=1e-4")),
)
STALLED = re.compile(r"(?i)timestep too small|simulation\(s\) aborted|transient solution failed|no simulations run")


def deck_text(header, netlist, options):
    # A cell that the sign-off hands over in its netlist (the extracted first integrator) replaces the deck's
    # include of its schematic, as signoff does for a deck bench. ngspice would keep the first definition and
    # only warn about the second.
    handed = set(re.findall(r"(?im)^\.subckt\s+(\S+)", netlist.read_text()))
    lines = [line for line in DECK.read_text().splitlines(keepends=True)
             if not (m := re.match(r"\.include \.\./cells/(\w+)\.spice\s*$", line)) or m[1] not in handed]
    text = "".join(lines).replace("../cells/", f"{ROOT}/cells/").replace("../benches/", f"{ROOT}/benches/")
    text = re.sub(r"(?m)^\.options .*$", options, text, count=1)

    # d_cosim replaces trtol with xtrtol for the whole circuit, so the control block takes the attempt's trtol
    trtol = re.search(r"trtol=(\d+)", options)[1]
    text = re.sub(r"(?m)^set xtrtol=\d+$", f"set xtrtol={trtol}", text, count=1)
    title, body = text.split("\n", 1)

    # The corner's and the row's parameters must come after the deck's own defaults, since the last .param wins.
    overrides = [line for line in header.read_text().splitlines() if line.startswith(".param")]
    if "\n.end\n" not in body:
        raise SystemExit(f"loop_bench: {DECK} has no .end line to put the corner's parameters before")
    body = body.replace("\n.end\n", "\n" + "\n".join(overrides) + "\n.end\n")
    return f"{title}\n.include {header}\n.include {netlist}\n{body}"


def compile_sequencer(folder):
    """Builds the synthesised sequencer for d_cosim; the kit's cell models set its 1 ns timescale."""
    if not GATES.is_file():
        raise SystemExit(f"loop_bench: {GATES} is missing, run make sequencer first")
    sources = [CELL_VERILOG / "sg13g2_udp.v", CELL_VERILOG / "sg13g2_stdcell.v", GATES]
    # The cell models' specify blocks are not needed at zero delay, and Icarus reports each one it cannot use.
    with open(folder / "sequencer_iverilog.log", "w") as log:
        done = subprocess.run(["iverilog", "-g2012", "-gno-specify", "-s", "sequencer", "-o", "sequencer.vvp",
                               *map(str, sources)], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    if done.returncode != 0 or not (folder / "sequencer.vvp").is_file():
        raise SystemExit(f"loop_bench: the sequencer did not compile, see {folder / 'sequencer_iverilog.log'}")


def ngspice_command(deck, folder):
    """ngspice in batch mode, and the environment it runs in. With LIRETTE_PROGRESS set (make tt), it runs on a
    pseudo-terminal, where ngspice writes the time it has reached ("Reference value") into the log as it goes. The
    sign-off's ngspice start-up file turns that line off (set norefvalue), so the run takes a copy of the file
    without that line; the solver and its settings are the same either way."""
    command, environment = ["ngspice", "-b", deck], dict(os.environ)
    if os.environ.get("LIRETTE_PROGRESS"):
        if shutil.which("script") is None:
            raise SystemExit("loop_bench: LIRETTE_PROGRESS needs the command script (util-linux)")
        given = Path(os.environ.get("SPICE_USERINIT_DIR", "")) / ".spiceinit"
        if not given.is_file():
            raise SystemExit(f"loop_bench: LIRETTE_PROGRESS found no ngspice start-up file at {given}")
        copy = Path(folder) / "progress_init"
        copy.mkdir(exist_ok=True)
        lines = [line for line in given.read_text().splitlines() if line.strip() != "set norefvalue"]
        (copy / ".spiceinit").write_text("\n".join(lines) + "\n")
        environment["SPICE_USERINIT_DIR"] = str(copy)
        command = ["script", "-q", "-e", "-c", shlex.join(command), "/dev/null"]
    return command, environment


def simulate(folder, header, netlist, edit=lambda text: text):
    """Runs the loop deck in folder until an attempt goes through; returns its number, or None."""
    written = re.search(r"(?m)^\.options .*$", DECK.read_text())[0]
    compile_sequencer(folder)

    for number, (name, change) in enumerate(ATTEMPTS, start=1):
        deck = folder / f"loop_attempt{number}.sp"
        log = folder / f"loop_attempt{number}.log"
        deck.write_text(edit(deck_text(header, netlist, change(written))))
        for stale in ("loop.txt", "loop_params.txt"):
            (folder / stale).unlink(missing_ok=True)
        with open(log, "w") as output:
            command, environment = ngspice_command(deck.name, folder)
            done = subprocess.run(command, cwd=folder, env=environment, stdout=output, stderr=subprocess.STDOUT)
        if done.returncode == 0 and not STALLED.search(log.read_text()):
            return number
        print(f"loop_bench: attempt {number} ({name}) stalled, see {log}", file=sys.stderr)
    print("loop_bench: every attempt stalled", file=sys.stderr)
    return None


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    number = simulate(folder, Path(os.environ["SIGNOFF_HEADER"]), Path(os.environ["SIGNOFF_NETLIST"]))
    if number is None:
        return 1
    return loop_figures.report(folder, {"solver_attempts": number}, prefix="loop_bench")


if __name__ == "__main__":
    sys.exit(main())

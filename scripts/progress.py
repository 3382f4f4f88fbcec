import os
import re
import sys
import time
from pathlib import Path

USAGE = "Usage: python3 scripts/progress.py FOLDER FCLK_MHZ PID"

REACHED = re.compile(rb"Reference value\s*:\s*([-+0-9.eE]+)")
ENABLE_CYCLES = 3
CYCLES = 144


def reached(log):
    """The last simulated time that the log reports, or None."""
    with open(log, "rb") as handle:
        handle.seek(0, os.SEEK_END)
        handle.seek(max(0, handle.tell() - 4096))
        found = REACHED.findall(handle.read())
    return float(found[-1]) if found else None


def report(folder, fclk_mhz):
    lines = []
    for log in sorted(Path(folder).glob("**/loop_attempt*.log")):
        time_s = reached(log)
        if time_s is None:
            continue
        cycles = max(0.0, time_s * fclk_mhz * 1e6 - ENABLE_CYCLES)
        lines.append(f"{log.parent.name} {log.stem.replace('loop_', '')}: cycle {cycles:.0f} of {CYCLES}")
    return lines


def alive(pid):
    try:
        os.kill(pid, 0)
    except OSError:
        return False
    return True


def main():
    """Prints how far the loop runs under a folder have come, until the command it watches ends.

    The loop bench, run with LIRETTE_PROGRESS set, leaves ngspice's "Reference value" lines (the simulated time it has
    reached) in each attempt's log. The loop deck enables the modulator three clock periods after its start, so the
    cycles done are the simulated time in clock periods, less three. A line is printed every 30 seconds while the
    process PID lives."""
    if len(sys.argv) != 4:
        raise SystemExit(USAGE)
    folder, fclk_mhz, pid = sys.argv[1], float(sys.argv[2]), int(sys.argv[3])
    start = time.monotonic()
    while alive(pid):
        time.sleep(30)
        if alive(pid):
            minutes = (time.monotonic() - start) / 60
            for line in report(folder, fclk_mhz) or ["the loop run has not started"]:
                print(f"tt: {minutes:.1f} min, {line}", flush=True)


if __name__ == "__main__":
    main()

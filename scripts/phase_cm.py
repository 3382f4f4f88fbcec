"""Both integrators' worst common mode from cycle 64 on, at the end of phi1 and at the end of phi2, from loop runs.

Usage: PYTHONPATH=. python3 scripts/phase_cm.py RUN_FOLDER [RUN_FOLDER ...]

Each folder is a loop bench's run folder (loop.txt and loop_params.txt). The end of phi2 is read as startup_cm
reads it, END_GUARD before each falling half-supply crossing of phi2 from cycle 64 on; the end of phi1 the same time
before each rising crossing. The figures are for the pending list's row on the common mode at the end of phi1, which no row of the
specification reads; not part of CI.
"""
import sys
from pathlib import Path

import numpy as np

from lirette import loop_figures


def worst(times, waves, vcm):
    states = {name: np.interp(times, waves["time"], waves[name]) for name in ("x1p", "x1n", "x2p", "x2n")}
    return tuple(1e3 * np.max(np.abs(loop_figures.common_mode(states, x, vcm))) for x in ("x1", "x2"))


def main(folders):
    if not folders:
        raise SystemExit(__doc__.strip().splitlines()[2])
    for folder in map(Path, folders):
        parameters = loop_figures.read_parameters(folder / "loop_params.txt")
        waves = loop_figures.read_waveforms(folder / "loop.txt")
        half = parameters["vdd"] / 2
        start = parameters["t_enable"] + loop_figures.FIRST_CYCLE / parameters["fclk"]
        figures = []
        for label, rising in (("end of phi1", True), ("end of phi2", False)):
            edges = loop_figures.crossings(waves["time"], waves["phi2"], half, rising=rising)
            edges = edges[edges >= start]
            if len(edges) == 0:
                raise SystemExit(f"phase_cm: {folder} has no phi2 edge from cycle {loop_figures.FIRST_CYCLE} on")
            x1, x2 = worst(edges - loop_figures.END_GUARD, waves, parameters["vcm"])
            figures.append(f"{label}: x1 {x1:.1f} mV, x2 {x2:.1f} mV")
        print(f"{folder.name}: " + "; ".join(figures))


if __name__ == "__main__":
    main(sys.argv[1:])

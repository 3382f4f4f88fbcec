import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from lirette import loop_figures


def main(folder, output, title):
    folder = Path(folder)
    parameters = loop_figures.read_parameters(folder / "loop_params.txt")
    waves = loop_figures.read_waveforms(folder / "loop.txt")
    period = 1 / parameters["fclk"]
    cycles = (waves["time"] - parameters["t_enable"]) / period

    # states at the end of every phi2, where the loop figures take them
    half = parameters["vdd"] / 2
    ends = loop_figures.crossings(waves["time"], waves["phi2"], half, rising=False) - loop_figures.END_GUARD
    ends = ends[ends > parameters["t_enable"]]
    state = {name: np.interp(ends, waves["time"], waves[name]) for name in ("x1p", "x1n", "x2p", "x2n")}
    at = (ends - parameters["t_enable"]) / period

    figure, (top, middle, bottom) = plt.subplots(3, 1, sharex=True, figsize=(6.4, 4.8))
    top.plot(at, state["x1p"] - state["x1n"], ".-", ms=2, lw=0.5, label="x1")
    top.plot(at, state["x2p"] - state["x2n"], ".-", ms=2, lw=0.5, label="x2")
    top.set_ylabel("state (V diff.)")
    top.legend(loc="lower right", fontsize=8)

    vcm = parameters["vcm"]
    middle.plot(at, 1e3 * ((state["x1p"] + state["x1n"]) / 2 - vcm), ".-", ms=2, lw=0.5)
    middle.plot(at, 1e3 * ((state["x2p"] + state["x2n"]) / 2 - vcm), ".-", ms=2, lw=0.5)
    middle.axvline(64, color="grey", lw=0.5)
    middle.set_ylabel("common mode\n- vcm (mV)")
    middle.set_ylim(-40, 40)

    bottom.plot(cycles, waves["bit"], lw=0.6, color="k")
    bottom.set_ylabel("bitstream (V)")
    bottom.set_xlabel("clock cycles after enable")
    bottom.set_xlim(0, 144)

    top.set_title(title, fontsize=9)
    figure.tight_layout()
    figure.savefig(output, dpi=90)


if __name__ == "__main__":
    main(*sys.argv[1:4])

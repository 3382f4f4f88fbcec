import argparse
import json
import sys
from pathlib import Path

import numpy as np

from lirette import model, spectrum

RATES = {"fast": 25.6e6, "slow": 6.4e6}
LEVELS_DBFS = np.arange(-80.0, 0.1, 2.0)
SPECTRUM_DBFS = -6.0
CYCLES = 65536
SEED = 1
LIMIT_DB = 78.0


def labelled_file(text):
    label, separator, path = text.partition("=")
    if not separator:
        label, path = Path(text).parent.name or Path(text).stem, text
    return label, Path(path)


def load(path):
    try:
        values = json.loads(path.read_text())
    except (OSError, ValueError) as error:
        raise SystemExit(f"plot_model: {path}: {error}")
    try:
        model.check(values)
    except model.ModelError as error:
        raise SystemExit(f"plot_model: {path}: {error}")
    return values


# CURVES
def sweep(values, fclk_hz):
    return np.array([model.sndr_point(values, fclk_hz, 10 ** (level / 20), CYCLES) for level in LEVELS_DBFS])


def density(values, fclk_hz):
    """Hann-windowed spectrum of v in dB against a full-scale sine, with its frequencies."""
    run = model.simulate(values, fclk_hz, 10 ** (SPECTRUM_DBFS / 20), CYCLES, SEED)
    power = spectrum.power_spectrum(run["v"])
    full_scale = (CYCLES / 4) ** 2  # centre bin of a unit sine under the Hann window
    frequency = np.fft.rfftfreq(CYCLES, 1 / fclk_hz)
    return frequency[1:], 10 * np.log10(power[1:] / full_scale + 1e-30)


def write_table(path, curves):
    labels = list(curves)
    lines = ["level_dbfs " + " ".join(labels)]
    for index, level in enumerate(LEVELS_DBFS):
        lines.append(f"{level:.1f} " + " ".join(f"{curves[label][index]:.2f}" for label in labels))
    path.write_text("\n".join(lines) + "\n")


# FIGURES
def draw(output, curves, spectra):
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(1, len(curves), figsize=(3.2 * len(curves), 2.8), squeeze=False)
    for axis, (rate, by_label) in zip(axes[0], curves.items()):
        for label, curve in by_label.items():
            axis.plot(LEVELS_DBFS, curve, ".-", ms=3, lw=0.8, label=label)
        axis.axhline(LIMIT_DB, color="grey", lw=0.5, ls="--")
        axis.set_title(f"{RATES[rate] / 1e6:g} MHz", fontsize=9)
        axis.set_xlabel("input (dBFS)")
        axis.set_ylabel("SNDR (dB)")
        axis.grid(lw=0.3)
        axis.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(output / "sndr_vs_amplitude.png", dpi=90)

    figure, axes = plt.subplots(1, len(spectra), figsize=(3.2 * len(spectra), 2.8), squeeze=False)
    for axis, (rate, by_label) in zip(axes[0], spectra.items()):
        for label, (frequency, level) in by_label.items():
            axis.semilogx(frequency, level, lw=0.4, label=label)
        axis.axvline(RATES[rate] / (2 * model.OSR), color="grey", lw=0.5, ls="--")
        axis.set_title(f"{RATES[rate] / 1e6:g} MHz, {SPECTRUM_DBFS:g} dBFS", fontsize=9)
        axis.set_xlabel("frequency (Hz)")
        axis.set_ylabel("dBFS per bin")
        axis.set_ylim(-180, 0)
        axis.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(output / "spectrum.png", dpi=90)


def main(argv):
    parser = argparse.ArgumentParser(description="Model SNDR against input level, and the spectrum at -6 dBFS.")
    parser.add_argument("output", type=Path, help="folder for the tables and PNGs")
    parser.add_argument("--fast", action="append", default=[], type=labelled_file, metavar="LABEL=FILE",
                        help="parameters JSON valid at 25.6 MHz, repeat to overlay")
    parser.add_argument("--slow", action="append", default=[], type=labelled_file, metavar="LABEL=FILE",
                        help="parameters JSON valid at 6.4 MHz, repeat to overlay")
    arguments = parser.parse_args(argv)
    if not arguments.fast and not arguments.slow:
        parser.error("give at least one --fast or --slow parameter file")
    arguments.output.mkdir(parents=True, exist_ok=True)

    curves, spectra = {}, {}
    for rate in RATES:
        files = getattr(arguments, rate)
        if not files:
            continue
        curves[rate], spectra[rate] = {}, {}
        for label, path in files:
            values = load(path)
            curves[rate][label] = sweep(values, RATES[rate])
            spectra[rate][label] = density(values, RATES[rate])
            at_point = curves[rate][label][np.argmin(np.abs(LEVELS_DBFS - SPECTRUM_DBFS))]
            print(f"{label} at {RATES[rate] / 1e6:g} MHz: {at_point:.2f} dB at {SPECTRUM_DBFS:g} dBFS, "
                  f"peak {np.max(curves[rate][label]):.2f} dB")
        write_table(arguments.output / f"sndr_{rate}.txt", curves[rate])

    # the tables above are kept when matplotlib is missing, but the run still fails
    try:
        draw(arguments.output, curves, spectra)
    except ImportError as error:
        print(f"plot_model: {error}, no PNG drawn", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))

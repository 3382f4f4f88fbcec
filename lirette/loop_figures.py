import math
import sys
from pathlib import Path

import numpy as np

from lirette import ideal

COLUMNS = ("time", "x1p", "x1n", "x2p", "x2n", "bit", "phi2", "phi2d", "power")
PARAMETERS = ("fclk", "vin_fs", "vdd", "vcm", "full_scale", "t_enable", "cycles")

FIRST_CYCLE = 64
LAST_CYCLE = 144
RELEASE_CYCLE = 17  # the sequencer's 2 synchroniser and 15 count edges after enable
END_GUARD = 0.5e-9  # s before the p2 half-supply crossing


class FigureError(Exception):
    pass


# READING
def column_name(name):
    name = name.strip().lower()
    if name.startswith("v(") and name.endswith(")"):
        name = name[2:-1]
    return name


def read_waveforms(path, columns=COLUMNS):
    if not path.is_file():
        raise FigureError(f"{path}: missing")
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if not lines:
        raise FigureError(f"{path}: empty")

    names = [column_name(name) for name in lines[0].split()]
    missing = [name for name in columns if name not in names]
    if missing:
        raise FigureError(f"{path}: missing column {', '.join(missing)}")

    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(names):
            raise FigureError(f"{path}:{number}: {len(fields)} fields, expected {len(names)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise FigureError(f"{path}:{number}: not a number in '{line.strip()}'") from None
    if len(rows) < 2:
        raise FigureError(f"{path}: fewer than two rows")

    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise FigureError(f"{path}: NaN or infinite value")
    waveforms = {name: data[:, names.index(name)] for name in columns}
    if np.any(np.diff(waveforms["time"]) < 0):
        raise FigureError(f"{path}: time runs backwards")
    return waveforms


def read_parameters(path):
    if not path.is_file():
        raise FigureError(f"{path}: missing")
    parameters = {}
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != 2:
            raise FigureError(f"{path}:{number}: expected 'name value', got '{line.strip()}'")
        try:
            value = float(fields[1])
        except ValueError:
            raise FigureError(f"{path}:{number}: not a number in '{line.strip()}'") from None
        if not math.isfinite(value):
            raise FigureError(f"{path}:{number}: NaN or infinite value")
        parameters[fields[0]] = value
    missing = [name for name in PARAMETERS if name not in parameters]
    if missing:
        raise FigureError(f"{path}: missing parameter {', '.join(missing)}")
    if parameters["fclk"] <= 0 or parameters["full_scale"] <= 0:
        raise FigureError(f"{path}: fclk and full_scale must be positive")
    return parameters


# EDGES
def crossings(time, signal, level, rising):
    above = signal >= level
    if rising:
        index = np.flatnonzero(~above[:-1] & above[1:])
    else:
        index = np.flatnonzero(above[:-1] & ~above[1:])
    start, end = signal[index], signal[index + 1]
    fraction = (level - start) / (end - start)
    return time[index] + fraction * (time[index + 1] - time[index])


# FIGURES
def common_mode(states, integrator, vcm):
    """An integrator's output common mode less vcm, from its sampled outputs (x1p and x1n for "x1")."""
    return (states[integrator + "p"] + states[integrator + "n"]) / 2 - vcm


def figures(waveforms, parameters):
    time = waveforms["time"]
    half = parameters["vdd"] / 2
    period = 1 / parameters["fclk"]
    start = parameters["t_enable"] + FIRST_CYCLE * period
    stop = parameters["t_enable"] + LAST_CYCLE * period

    falls = crossings(time, waveforms["phi2"], half, rising=False)
    falls = falls[falls > parameters["t_enable"]]
    needed = max(LAST_CYCLE, int(parameters["cycles"]))
    if len(falls) < needed:
        raise FigureError(f"{len(falls)} phi2 falls after enable, expected at least {needed}")
    if time[-1] < stop:
        raise FigureError(f"run ends at {time[-1]:.4g} s, before cycle {LAST_CYCLE} at {stop:.4g} s")

    # integrator outputs at the end of every phi2 from cycle 64 on
    # Sampled ahead of the p2 falling edge, whose feedthrough and injected charge are
    # not the integrators' state. Every corner's edge takes less than the guard.
    ends = falls[falls >= start] - END_GUARD
    sample = {name: np.interp(ends, time, waveforms[name]) for name in ("x1p", "x1n", "x2p", "x2n", "bit")}
    vcm = parameters["vcm"]

    # common mode at the end of the last phi2 of the reset, the state that the loop starts from
    release = falls[RELEASE_CYCLE - 1] - END_GUARD
    held = {name: np.interp(release, time, waveforms[name]) for name in ("x1p", "x1n", "x2p", "x2n")}

    cm_error = max(np.max(np.abs(common_mode(sample, "x1", vcm))), np.max(np.abs(common_mode(sample, "x2", vcm))))

    swing1, swing2 = ideal.steady_swing()
    full_scale = parameters["full_scale"]
    swing_ratio = max(
        np.max(np.abs(sample["x1p"] - sample["x1n"])) / (swing1 * full_scale),
        np.max(np.abs(sample["x2p"] - sample["x2n"])) / (swing2 * full_scale),
    )

    # sinc2 over cycles 64 to 144
    window = falls[(falls >= start) & (falls < stop)]
    if len(window) < 2:
        raise FigureError(f"fewer than two cycles between cycle {FIRST_CYCLE} and cycle {LAST_CYCLE}")
    bits = np.where(np.interp(window, time, waveforms["bit"]) > half, 1.0, -1.0)
    count = len(bits)
    weights = np.minimum(np.arange(1, count + 1), np.arange(count, 0, -1)).astype(float)
    estimate = np.dot(weights, bits) / weights.sum()
    dc_error = 100 * abs(estimate - parameters["vin_fs"])

    inside = (time > start) & (time < stop)
    power_time = np.concatenate(([start], time[inside], [stop]))
    power = np.interp(power_time, time, waveforms["power"])
    power_mean = np.sum((power[1:] + power[:-1]) / 2 * np.diff(power_time)) / (stop - start)

    # A bit that never changes gives no decision time, so the full cycle is reported
    margin = latch_margin(time, waveforms, half, falls, start, stop)
    if margin is None:
        margin = period

    return {
        "cm_error_mv": 1e3 * cm_error,
        "release_cm1_mv": 1e3 * common_mode(held, "x1", vcm),
        "release_cm2_mv": 1e3 * common_mode(held, "x2", vcm),
        "swing_ratio": swing_ratio,
        "dc_error_pct": dc_error,
        "power_mw": 1e3 * power_mean,
        "latch_margin_ns": 1e9 * margin,
        "cycles_run": len(falls),
    }


def latch_margin(time, waveforms, half, falls, start, stop):
    """Smallest time from the last bit transition of a cycle to phi2d rising.

    A cycle runs from one phi2 fall to the next, so a transition that comes
    after phi2d has risen gives a negative margin instead of being missed.
    Returns None when bit does not change in any cycle.
    """
    strobes = crossings(time, waveforms["phi2d"], half, rising=True)
    changes = np.sort(np.concatenate((
        crossings(time, waveforms["bit"], half, rising=True),
        crossings(time, waveforms["bit"], half, rising=False),
    )))

    margins = []
    for strobe in strobes[(strobes >= start) & (strobes < stop)]:
        before = falls[falls < strobe]
        after = falls[falls > strobe]
        if len(before) == 0 or len(after) == 0:
            continue
        inside = changes[(changes > before[-1]) & (changes < after[0])]
        if len(inside):
            margins.append(strobe - inside[-1])
    return min(margins) if margins else None


def report(folder, extra=None, prefix="loop_figures"):
    """Prints every figure of the run in folder as "name = value"; returns the exit code."""
    try:
        parameters = read_parameters(folder / "loop_params.txt")
        values = figures(read_waveforms(folder / "loop.txt"), parameters)
    except FigureError as error:
        print(f"{prefix}: {error}", file=sys.stderr)
        return 1
    values.update(extra or {})

    for name, value in values.items():
        if not math.isfinite(value):
            print(f"{prefix}: {name} is not finite", file=sys.stderr)
            return 1
    for name, value in values.items():
        print(f"{name} = {value:.6g}")
    return 0


def main(argv):
    if len(argv) != 2:
        print("usage: python3 -m lirette.loop_figures RUN_FOLDER", file=sys.stderr)
        return 2
    return report(Path(argv[1]))


if __name__ == "__main__":
    sys.exit(main(sys.argv))

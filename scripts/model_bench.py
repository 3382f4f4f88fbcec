import json
import math
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
BENCHES = ROOT / "benches"
BOLTZMANN = 1.380649e-23

# KIT CAPACITOR
# cap_cmim at cap_typ: 1.5 fF/um2 of area and 40 aF/um of perimeter
AREA_F_PER_UM2 = 1.5e-15
PERIMETER_F_PER_UM = 40e-18

# DRAWN SIDES, um
INTEGRATING_SIDE = 51.58
SAMPLING_SIDE = 25.78
ADDER_X2_SIDE = 18.2

# Noise densities are fitted from here up to the top of the .noise sweep's useful range
FIT_LOW_HZ = 10.0
FIT_HIGH_HZ = 1e7

FAILED = re.compile(r"(?i)^\s*error|timestep too small|simulation\(s\) aborted|no simulations run|"
                    r"failed|doAnalyses: |singular matrix|cannot recover")
FIGURE = re.compile(r"^\s*(\w+)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\b")


class BenchFailure(Exception):
    pass


def typical_farad(side_um):
    return AREA_F_PER_UM2 * side_um ** 2 + PERIMETER_F_PER_UM * 4 * side_um


# A singular matrix at an operating point that ngspice then finds by dynamic gmin stepping is not a failure. The
# ties of the loop decks make one now and then under mismatch.
RECOVERED = re.compile(r"Warning: singular matrix:[^\n]*\n\s*Note: Starting dynamic gmin stepping\s*\n"
                       r"\s*Note: Dynamic gmin stepping completed\s*\n")


def recovered(text):
    return RECOVERED.sub("", text)


class Bench:
    def __init__(self, fclk_mhz=None):
        self.folder = Path(os.environ["SIGNOFF_DIR"])
        self.header = Path(os.environ["SIGNOFF_HEADER"])
        self.netlist = Path(os.environ["SIGNOFF_NETLIST"])
        fclk_mhz = os.environ.get("SIGNOFF_FCLK_MHZ", fclk_mhz)
        self.fclk_hz = None if fclk_mhz is None else float(fclk_mhz) * 1e6
        self.temp_c = float(os.environ["SIGNOFF_TEMP"])
        self.handed = set(re.findall(r"(?im)^\.subckt\s+(\S+)", self.netlist.read_text()))
        self.overrides = [line for line in self.header.read_text().splitlines() if line.lower().startswith(".param")]
        self.costs = {}
        self.tolerated = None  # log lines that a bench takes as expected rather than as a failure

    def deck(self, template, extra):
        # Models, temperature, seed and corner parameters come from the header only. A cell that the sign-off
        # hands over (the extracted first integrator) replaces the template's include of its schematic.
        lines = []
        for line in (BENCHES / template).read_text().splitlines():
            if re.match(r"(?i)\.lib\s", line):
                continue
            include = re.match(r"\.include \.\./cells/(\w+\.spice)\s*$", line)
            if include:
                defined = set(re.findall(r"(?im)^\.subckt\s+(\S+)", (ROOT / "cells" / include[1]).read_text()))
                if defined & self.handed:
                    continue
            lines.append(line.replace("../cells/", f"{ROOT}/cells/"))
        title, body = lines[0], "\n".join(lines[1:]) + "\n"
        if not re.search(r"(?m)^\.end\s*$", body):
            raise BenchFailure(f"{template} has no .end line")

        # the corner's parameters must follow the template's defaults, since the last .param wins
        tail = "\n".join(self.overrides + [f".param {name}={value!r}" for name, value in extra.items()])
        body = re.sub(r"(?m)^\.end\s*$", tail + "\n.end", body, count=1)
        return f"{title}\n.include {self.header}\n.include {self.netlist}\n{body}"

    def run(self, template, extra=None, name=None):
        name = name or Path(template).stem
        deck = self.folder / f"{name}.sp"
        log = self.folder / f"{name}.log"
        deck.write_text(self.deck(template, extra or {}))
        before = resource.getrusage(resource.RUSAGE_CHILDREN)
        with open(log, "w") as output:
            done = subprocess.run(["ngspice", "-b", deck.name], cwd=self.folder, stdout=output,
                                  stderr=subprocess.STDOUT)
        after = resource.getrusage(resource.RUSAGE_CHILDREN)
        self.costs[name] = after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime
        text = log.read_text()
        trouble = [line for line in recovered(text).splitlines() if FAILED.search(line)
                   and not (self.tolerated and self.tolerated.search(line))]
        if done.returncode != 0 or trouble:
            raise BenchFailure(f"{deck.name} failed (exit {done.returncode}): {'; '.join(trouble[:3])}, see {log}")
        return text

    def figures(self, template, wanted, extra=None, name=None):
        text = self.run(template, extra, name)
        found = {}
        for line in text.splitlines():
            match = FIGURE.match(line)
            if match and match[1] in wanted:
                found[match[1]] = float(match[2])
        missing = [key for key in wanted if key not in found or not math.isfinite(found[key])]
        if missing:
            raise BenchFailure(f"{name or template}: no value for {', '.join(missing)}")
        return found


# COMPARATOR STAIRCASE
# 2 mV steps over +/-20 mV find the threshold, then 60 uV steps over +/-1.2 mV about it give offset and hysteresis
COARSE = (20e-3, 2e-3)
FINE = (1.2e-3, 60e-6)
WARMUP_CYCLES = 2
T0, GAP, EDGE, STROBE_DELAY = 2e-9, 0.8e-9, 200e-12, 3e-9


def staircase(half_span, step, center=0.0):
    count = int(round(2 * half_span / step))
    up = [center - half_span + step * k for k in range(count + 1)]
    return up, up[::-1]


def ramp_sources(values, period):
    points = [(0.0, values[0])]
    for cycle in range(1, len(values)):
        change = T0 + (cycle - 1) * period + 0.75 * period
        points += [(change, values[cycle - 1]), (change + EDGE, values[cycle])]
    lines = []
    for name, sign in (("Vx2p x2ps cms", 0.5), ("Vx2n x2ns cms", -0.5)):
        pairs = " ".join(f"{time:.6e} {sign * value:.6e}" for time, value in points)
        lines.append(f"{name} pwl({pairs})")
    return "\n".join(lines) + "\n"


def threshold(values, bits):
    changes = [k for k in range(1, len(bits)) if bits[k] != bits[k - 1]]
    if len(changes) != 1:
        raise BenchFailure(f"comparator: {len(changes)} changes of decision on one ramp, expected one")
    k = changes[0]
    return 0.5 * (values[k - 1] + values[k])


def comparator_ramp(bench, half_span, step, center, name):
    period = 1 / bench.fclk_hz
    up, down = staircase(half_span, step, center)
    values = [up[0]] * WARMUP_CYCLES + up + down
    (bench.folder / "model_comparator_ramp.inc").write_text(ramp_sources(values, period))
    bench.run("model_comparator.sp", {"cycles": len(values)}, name)
    table = bench.folder / "model_comparator.txt"
    data = np.loadtxt(table)
    (bench.folder / f"{name}.txt").write_bytes(table.read_bytes())
    time, decision, seen = data[:, 0], data[:, 1], data[:, 3]
    vdd = float(os.environ["SIGNOFF_VDD"])
    cycles = np.arange(len(values))
    bits = np.interp(T0 + cycles * period + period / 2 - 0.3e-9, time, decision) > vdd / 2
    inputs = np.interp(T0 + cycles * period + GAP + STROBE_DELAY - 0.1e-9, time, seen)
    bits, inputs = bits[WARMUP_CYCLES:], inputs[WARMUP_CYCLES:]
    rising = threshold(up, bits[:len(up)])
    falling = threshold(down, bits[len(up):])
    gain = np.polyfit(np.array(values[WARMUP_CYCLES:]), inputs, 1)[0]
    return rising, falling, gain


# NOISE FIT
def fit_density(path, factor):
    """White and flicker terms of factor^2 times the .noise input density, fitted in relative error."""
    data = np.loadtxt(path)
    frequency, density = data[:, 0], (factor * data[:, 1]) ** 2
    keep = (frequency >= FIT_LOW_HZ) & (frequency <= FIT_HIGH_HZ)
    if keep.sum() < 10 or not np.all(np.isfinite(density[keep])) or np.any(density[keep] <= 0):
        raise BenchFailure(f"{path.name}: too few or unusable points in the fit range")
    basis = np.column_stack([np.ones(keep.sum()), 1 / frequency[keep]]) / density[keep, None]
    (white, flicker), *_ = np.linalg.lstsq(basis, np.ones(keep.sum()), rcond=None)
    if not white > 0 or flicker < 0:
        raise BenchFailure(f"{path.name}: fit gave white {white:.3g} and flicker {flicker:.3g}")
    worst = np.max(np.abs((white + flicker / frequency[keep]) / density[keep] - 1))
    return white, flicker, worst


# CHOPPER RESIDUE
RESIDUE_ERROR_V = 2e-3  # the deck's error, in series with one input device's gate
HELD_TOLERANCE = 0.1  # the residue_held row's bounds about 1


def replace_once(text, pattern, replacement, what):
    changed, count = re.subn(pattern, replacement, text, flags=re.M | re.I)
    if count != 1:
        raise BenchFailure(f"residue copy: {what} matched {count} times")
    return changed


def residue_cells(bench):
    """Writes bench copies of ota1 and integrator1 whose input device Xin1 has a voltage err in series with its gate.

    ota1 comes from the sign-off's netlist and integrator1 from its schematic, since the extracted netlist is flat
    and has no gate of its own to break.
    """
    body = re.search(r"(?ims)^\.subckt\s+ota1\s.*?^\.ends\b[^\n]*", bench.netlist.read_text())
    if body is None:
        raise BenchFailure(f"ota1 is not in {bench.netlist}")
    ota = replace_once(body[0], r"^(\.subckt\s+)ota1(\s.*\srstb)\s*$", r"\1ota1_residue\2 err", "ota1's .subckt line")
    ota = replace_once(ota, r"^(Xin1\s+\S+\s+)g1(\s)", r"\1g1e\2", "ota1's Xin1")
    ota = replace_once(ota, r"^(\.ends\b)", "Eerr g1e g1 err 0 1\n\\1", "ota1's .ends")
    ota = re.sub(r"(?m)^\.ends\b.*$", ".ends ota1_residue", ota)

    schematic = (ROOT / "cells" / "integrator1.spice").read_text()
    body = re.search(r"(?ims)^\.subckt\s+integrator1\s.*?^\.ends\b[^\n]*", schematic)
    if body is None:
        raise BenchFailure("integrator1 is not in cells/integrator1.spice")
    integrator = replace_once(body[0], r"^(\.subckt\s+)integrator1(\s)", r"\1integrator1_residue\2", "integrator1's .subckt line")
    integrator = replace_once(integrator, r"^(\+.*\srstb)\s*$", r"\1 err", "integrator1's last port line")
    integrator = replace_once(integrator, r"^(Xota\s.*\srstb)\s+ota1\s*$", r"\1 err ota1_residue", "integrator1's Xota")
    integrator = re.sub(r"(?m)^\.ends\b.*$", ".ends integrator1_residue", integrator)
    (bench.folder / "residue_cells.spice").write_text(ota + "\n\n" + integrator + "\n")


def chopper_residue(bench, a1):
    """Return (held fraction, residue): the response to a slow error with the chopper held, over the ideal 2 a1
    per cycle, and the response with the chopper running over the held one. The row residue_held judges the first."""
    residue_cells(bench)
    x1 = bench.figures("model_i1_residue.sp", [f"x1_{n}" for n in (2, 4, 5, 7, 9, 13, 15, 19)],
                       {"error": RESIDUE_ERROR_V})
    error = RESIDUE_ERROR_V
    held = ((x1["x1_4"] - x1["x1_2"]) / 2 - (x1["x1_7"] - x1["x1_5"]) / 2) / (2 * error)
    running = ((x1["x1_19"] - x1["x1_15"]) / 4 - (x1["x1_13"] - x1["x1_9"]) / 4) / (2 * error)
    if held == 0:
        raise BenchFailure("model_i1_residue.sp: x1 does not move with the error, even with the chopper held")
    held_fraction = abs(held) / (2 * a1)
    print(f"residue_held_fraction = {held_fraction:.6g}")
    print(f"residue_running_per_cycle = {running:.6g}")
    return held_fraction, abs(running / held)


class Parameters(dict):
    def __init__(self):
        super().__init__()
        self.sources = {}

    def keep(self, name, value, source):
        if not math.isfinite(value):
            raise BenchFailure(f"{name} is not finite ({value})")
        self[name] = float(value)
        self.sources[name] = source


def first_integrator(bench, parameters):
    keep = parameters.keep
    keep("temp_c", bench.temp_c, "the corner's temperature")

    # CAPACITORS
    cint = bench.figures("model_cap.sp", ["cint_f"])["cint_f"]
    cap_scale = cint / typical_farad(INTEGRATING_SIDE)
    keep("cap_scale", cap_scale, "model_cap.sp, 4 pF cap_cmim from its AC current over the cap_typ value")

    # CLOCK
    window = bench.figures("model_clock.sp", ["window_s"])["window_s"]
    keep("window_s", window, "model_clock.sp, clock_generator transient, p2d rising to p2 falling in cycle 1")

    amplifier(bench, parameters, "ota1", "0.8 V")
    return cap_scale


def amplifier(bench, parameters, name, step):
    figures = bench.figures(f"model_{name}.sp", ["gain_db", "crossover_hz", "slew_v_per_s"])
    parameters.keep(f"{name}_gain_db", figures["gain_db"], f"model_{name}.sp, .ac differential gain at 10 Hz in phi2")
    parameters.keep(f"{name}_tau_s", 1 / (2 * math.pi * figures["crossover_hz"]),
                    f"model_{name}.sp, 1/(2 pi f) at the crossover of the .ac loop gain in phi2")
    parameters.keep(f"{name}_slew_v_per_s", figures["slew_v_per_s"],
                    f"model_{name}.sp, transient, steepest differential output slope after a {step} plate step")


def measure(bench):
    parameters = Parameters()
    keep = parameters.keep
    cap_scale = first_integrator(bench, parameters)

    # The clocked noise is an estimate from .noise, since transient devices are silent in ngspice.
    bench.run("model_ota1_noise.sp")
    white, flicker, worst = fit_density(bench.folder / "model_ota1_noise.txt", 2.0)
    fit = f"white + flicker/f from {FIT_LOW_HZ:g} Hz to {FIT_HIGH_HZ:g} Hz within {100 * worst:.0f}%"
    keep("ota1_white_v2_hz", white, f"model_ota1_noise.sp, .noise in phi2 times 2 to the modulator input, {fit}")
    keep("ota1_flicker_v2", flicker, "model_ota1_noise.sp, the same fit (estimate from .noise)")

    # FIRST INTEGRATOR OFFSET
    drift = bench.figures("model_i1_offset.sp", ["x1_a0", "x1_a2", "x1_b0", "x1_b2"])
    held_high = (drift["x1_a2"] - drift["x1_a0"]) / 2
    held_low = (drift["x1_b2"] - drift["x1_b0"]) / 2
    a1 = typical_farad(SAMPLING_SIDE) / typical_farad(INTEGRATING_SIDE)
    chopped = (held_high - held_low) / 2
    unchopped = (held_high + held_low) / 2
    keep("ota1_offset_v", unchopped / a1,
         f"model_i1_offset.sp, x1 drift {1e6 * held_high:.2f} uV a cycle with chop high and "
         f"{1e6 * held_low:.2f} uV with chop low, half the sum over a1")

    # The chopper's residue on a slow error between the choppers sets the part of ota1's flicker that is left. Where
    # the held case is off by more than HELD_TOLERANCE the integrator does not integrate the error as the loop
    # needs, the residue means nothing, and the model takes the whole flicker. The row residue_held fails then.
    held_fraction, fraction = chopper_residue(bench, a1)
    if abs(held_fraction - 1) > HELD_TOLERANCE:
        keep("chopper_unchopped_fraction", 1.0,
             f"model_i1_residue.sp, held case {held_fraction:.3f} of 2 a1 a cycle, outside {HELD_TOLERANCE:.0%} of 1, "
             f"so the whole flicker is taken")
    else:
        keep("chopper_unchopped_fraction", min(1.0, fraction),
             f"model_i1_residue.sp, x1's response to a slow {1e3 * RESIDUE_ERROR_V:g} mV error at one input gate "
             f"with the chopper running over the response with it held ({held_fraction:.3f} of 2 a1 a cycle)")
    print(f"chopped_offset_v = {chopped / a1:.6g}")

    # SECOND OTA
    amplifier(bench, parameters, "ota2", "0.3 V")

    # ota2 moves (c2 + d2) times its input noise per cycle, and x1 reaches x2 at low frequency through c2 only.
    bench.run("model_ota2_noise.sp")
    to_x1 = (typical_farad(8.13) + typical_farad(11.51)) / typical_farad(8.13)
    white2, _, worst2 = fit_density(bench.folder / "model_ota2_noise.txt", to_x1)
    keep("ota2_white_v2_hz", white2,
         f"model_ota2_noise.sp, .noise in phi2 times (c2 + d2)/c2 to x1, white term of the fit within "
         f"{100 * worst2:.0f}% (estimate from .noise)")

    # COMPARATOR
    rising, falling, _ = comparator_ramp(bench, *COARSE, 0.0, "model_comparator_coarse")
    # A quarter step off the coarse centre keeps a symmetric comparator's threshold off the grid, where the
    # decision on an exact tie would read as one step of hysteresis.
    center = 0.5 * (rising + falling) + FINE[1] / 4
    rising, falling, gain = comparator_ramp(bench, *FINE, center, "model_comparator_fine")
    keep("comparator_offset_v", 0.5 * (rising + falling),
         f"model_comparator.sp, mean of the x2 thresholds on the {1e6 * FINE[1]:.0f} uV staircase up and down")
    keep("comparator_hysteresis_v", rising - falling,
         "model_comparator.sp, threshold going up less threshold going down")

    # The comparator node is reset to vcmi in phi2, and the kT/C left on it is the estimate of the noise. It is
    # referred to x2 through the measured attenuation of the x2 branch. The StrongARM's own noise is not in it.
    node = cap_scale * typical_farad(ADDER_X2_SIDE) / gain
    noise = math.sqrt(2 * BOLTZMANN * (bench.temp_c + 273.15) / node) / gain
    keep("comparator_noise_v_rms", noise,
         f"model_comparator.sp, kT/C of both comparator nodes ({1e15 * node:.0f} fF each) over the x2 "
         f"attenuation {gain:.3f} (estimate)")

    return parameters


def main():
    bench = Bench()
    if bench.fclk_hz is None:
        raise BenchFailure("no clock rate, the row must set fclk_mhz")
    parameters = measure(bench)
    for name, value in parameters.items():
        print(f"# {name} from {parameters.sources[name]}")
        print(f"{name} = {value:.6g}")
    for name, seconds in bench.costs.items():
        print(f"# {name}.sp took {seconds:.1f} core-s")
    (bench.folder / "parameters.json").write_text(json.dumps(parameters, indent=1) + "\n")

    from lirette import model
    sndr = model.sndr_point(parameters, bench.fclk_hz)
    if not math.isfinite(sndr):
        raise BenchFailure(f"the model returned {sndr}")
    print(f"sndr_db = {sndr:.3f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except BenchFailure as failure:
        print(f"model_bench: {failure}", file=sys.stderr)
        sys.exit(1)

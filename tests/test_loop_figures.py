import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from lirette import ideal, loop_figures

ROOT = Path(__file__).resolve().parents[1]

FCLK = 25.6e6
PERIOD = 1 / FCLK
VDD = 1.2
VCM = 0.6
FULL_SCALE = 0.8
T_ENABLE = 100e-9
RELEASE = 16
CYCLES = 144
NS = 1e-9

SWING1, SWING2 = ideal.steady_swing()


# SYNTHETIC RUN
def cycle_start(n):
    return T_ENABLE + (n + 0.3) * PERIOD


def step_knots(times, values, initial, ramp=0.2 * NS):
    knots = [(0.0, initial)]
    previous = initial
    for time, value in zip(times, values):
        if value != previous:
            knots += [(time, previous), (time + ramp, value)]
            previous = value
    return knots


def make_run(cycles=CYCLES, x1=None, x2=None, cm1=None, cm2=None, bits=None, decide=None,
             pulse=None, early=False):
    """Piecewise-linear waveforms of a loop run, one entry per cycle after enable.

    x1, x2 and cm1, cm2 are the differential outputs and the common-mode errors
    at the end of phi2 of each cycle, bits the latch level decided in phi1.
    pulse = (cycle, on, off) puts a high pulse on an otherwise low bit, and
    early adds two phi2 pulses before enable.
    """
    zero = np.zeros(cycles)
    x1 = zero if x1 is None else np.asarray(x1, float)
    x2 = zero if x2 is None else np.asarray(x2, float)
    cm1 = zero if cm1 is None else np.asarray(cm1, float)
    cm2 = zero if cm2 is None else np.asarray(cm2, float)
    bits = zero if bits is None else np.asarray(bits, float)
    decide = np.full(cycles, 4 * NS) if decide is None else np.asarray(decide, float)

    starts = cycle_start(np.arange(cycles))
    phi2, phi2d, power = [(0.0, 0.0)], [(0.0, 0.0)], [(0.0, 3e-3)]
    if early:
        for start in (10 * NS, 50 * NS):
            for knots in (phi2, phi2d):
                knots += [(start, 0.0), (start + 0.2 * NS, VDD), (start + 20 * NS, VDD), (start + 20.2 * NS, 0.0)]
    power.append((T_ENABLE + 30 * PERIOD, 3e-3))
    power.append((T_ENABLE + 30 * PERIOD + 0.1 * NS, 1.2e-3))
    for start in starts:
        phi2 += [(start + PERIOD / 2 + 0.4 * NS, 0.0), (start + PERIOD / 2 + 0.6 * NS, VDD),
                 (start + PERIOD - 0.6 * NS, VDD), (start + PERIOD - 0.4 * NS, 0.0)]
        phi2d += [(start + PERIOD / 2 + 0.5 * NS, 0.0), (start + PERIOD / 2 + 0.7 * NS, VDD),
                  (start + PERIOD - 0.2 * NS, VDD), (start + PERIOD, 0.0)]
        if start > T_ENABLE + 30 * PERIOD:
            power += [(start + 2 * NS, 1.2e-3), (start + 7 * NS, 1.8e-3), (start + 12 * NS, 1.2e-3)]
    end = starts[-1] + 1.5 * PERIOD
    phi2.append((end, 0.0))
    phi2d.append((end, 0.0))
    power.append((end, 1.2e-3))

    # integrators settle in the first 5 ns of phi2
    settle = starts + PERIOD / 2 + 0.6 * NS
    outputs = {}
    for name, differential, common in (("x1", x1, cm1), ("x2", x2, cm2)):
        for suffix, sign in (("p", 1), ("n", -1)):
            level = VCM + common + sign * differential / 2
            outputs[name + suffix] = step_knots(settle, level, VCM, ramp=5 * NS)
    outputs["bit"] = step_knots(starts + decide, VDD * bits, 0.0)
    if pulse is not None:
        cycle, on, off = pulse
        edges = cycle_start(cycle) + np.array([on, on + 0.2 * NS, off, off + 0.2 * NS])
        outputs["bit"] = [(0.0, 0.0)] + list(zip(edges, (0.0, VDD, VDD, 0.0)))
    outputs.update(phi2=phi2, phi2d=phi2d, power=power)

    grid = np.unique(np.concatenate([[t for t, _ in knots] for knots in outputs.values()]))
    waveforms = {"time": grid}
    for name, knots in outputs.items():
        times, values = np.array(knots).T
        waveforms[name] = np.interp(grid, times, values)
    return waveforms


def ideal_run(vin, cycles=CYCLES):
    """The ideal loop released at cycle 16, scaled to volts."""
    v, x1, x2 = ideal.run(np.full(cycles - RELEASE + 1, vin))
    pad = np.zeros(RELEASE)
    return dict(
        x1=np.concatenate((pad, x1[1:] * FULL_SCALE)),
        x2=np.concatenate((pad, x2[1:] * FULL_SCALE)),
        bits=np.concatenate((pad, (v[:-1] > 0).astype(float))),
    )


def parameters(vin=0.0, cycles=CYCLES):
    return dict(fclk=FCLK, vin_fs=vin, vdd=VDD, vcm=VCM, full_scale=FULL_SCALE,
                t_enable=T_ENABLE, cycles=cycles)


def write_run(folder, waveforms, params):
    names = loop_figures.COLUMNS
    rows = np.column_stack([waveforms[name] for name in names])
    lines = [" ".join(names)] + [" ".join(f"{value: .8e}" for value in row) for row in rows]
    (folder / "loop.txt").write_text("\n".join(lines) + "\n")
    (folder / "loop_params.txt").write_text("".join(f"{k} {v!r}\n" for k, v in params.items()))


def run_script(folder):
    return subprocess.run([sys.executable, "-m", "lirette.loop_figures", str(folder)],
                          cwd=ROOT, capture_output=True, text=True)


def read_figures(folder):
    result = run_script(folder)
    assert result.returncode == 0, result.stderr
    values = {}
    for line in result.stdout.splitlines():
        name, value = line.split(" = ")
        values[name] = float(value)
    return values


def one_cycle(value, at, before=None, cycles=CYCLES):
    """Zero everywhere but one cycle, and optionally a larger value before cycle 64."""
    array = np.zeros(cycles)
    array[at] = value
    if before is not None:
        array[40] = before
    return array


# COMMON MODE
@pytest.mark.parametrize("error1, error2, expected", [
    (7e-3, 0.0, 7.0),
    (0.0, -7e-3, 7.0),
    (7e-3, -3e-3, 7.0),
    (-3e-3, 7e-3, 7.0),
    (2e-3, 5e-3, 5.0),
    (-5e-3, 2e-3, 5.0),
])
def test_common_mode_error_picks_worst_integrator(error1, error2, expected):
    cm1 = one_cycle(error1, at=120, before=30e-3)
    cm2 = one_cycle(error2, at=140, before=-30e-3)
    values = loop_figures.figures(make_run(cm1=cm1, cm2=cm2), parameters())
    assert values["cm_error_mv"] == pytest.approx(expected, abs=1e-6)


def test_common_mode_error_written_and_read(tmp_path):
    write_run(tmp_path, make_run(cm1=one_cycle(-4e-3, at=64), cm2=one_cycle(2.5e-3, at=CYCLES - 1)), parameters())
    values = read_figures(tmp_path)
    assert values["cm_error_mv"] == pytest.approx(4.0, abs=1e-4)
    assert values["cycles_run"] == CYCLES


# COMMON MODE AT RELEASE
def test_common_mode_at_release_reads_cycle_17():
    cm1 = np.zeros(CYCLES)
    cm2 = np.zeros(CYCLES)
    cm1[15], cm1[16], cm1[17] = 50e-3, -12e-3, 80e-3
    cm2[15], cm2[16], cm2[17] = -40e-3, 31e-3, -90e-3
    values = loop_figures.figures(make_run(cm1=cm1, cm2=cm2), parameters())
    assert values["release_cm1_mv"] == pytest.approx(-12.0, abs=1e-6)
    assert values["release_cm2_mv"] == pytest.approx(31.0, abs=1e-6)


def test_common_mode_at_release_keeps_each_integrator_apart(tmp_path):
    cm1 = one_cycle(25e-3, at=16)
    write_run(tmp_path, make_run(cm1=cm1, cm2=one_cycle(-6e-3, at=16), x1=one_cycle(0.2, at=16)), parameters())
    values = read_figures(tmp_path)
    assert values["release_cm1_mv"] == pytest.approx(25.0, abs=1e-4)
    assert values["release_cm2_mv"] == pytest.approx(-6.0, abs=1e-4)


# SWING
def test_known_swing():
    x1 = one_cycle(0.3, at=100, before=0.6)
    x2 = one_cycle(-0.2, at=101)
    values = loop_figures.figures(make_run(x1=x1, x2=x2), parameters())
    expected = max(0.3 / (SWING1 * FULL_SCALE), 0.2 / (SWING2 * FULL_SCALE))
    assert values["swing_ratio"] == pytest.approx(expected, rel=1e-6)

    x2 = one_cycle(-0.3, at=101)
    values = loop_figures.figures(make_run(x1=x1, x2=x2), parameters())
    assert values["swing_ratio"] == pytest.approx(0.3 / (SWING2 * FULL_SCALE), rel=1e-6)


@pytest.mark.parametrize("centre", [-0.5, -0.25, 0.0, 0.25, 0.5])
def test_swing_of_ideal_loop_is_within_one(centre):
    for offset in np.linspace(-0.01, 0.01, 9):
        run = ideal_run(centre + offset)
        values = loop_figures.figures(make_run(**run), parameters(centre + offset))
        assert 0.3 < values["swing_ratio"] <= 1.0


@pytest.mark.parametrize("railed", ["x1", "x2"])
def test_swing_of_railed_integrator_fails(railed):
    run = ideal_run(-0.5)
    run[railed] = np.where(np.arange(CYCLES) >= RELEASE, VDD - 0.2, 0.0)
    values = loop_figures.figures(make_run(**run), parameters(-0.5))
    assert values["swing_ratio"] > 1.5


# DC LEVEL
@pytest.mark.parametrize("vin", [-0.5, -0.3137, 0.0, 0.123, 0.4471, 0.5])
def test_dc_level_of_ideal_bitstream(tmp_path, vin):
    write_run(tmp_path, make_run(**ideal_run(vin)), parameters(vin))
    assert read_figures(tmp_path)["dc_error_pct"] < 0.2


def test_dc_level_catches_wrong_input():
    run = make_run(**ideal_run(0.5))
    assert loop_figures.figures(run, parameters(-0.5))["dc_error_pct"] > 90
    assert loop_figures.figures(run, parameters(0.25))["dc_error_pct"] > 20


def test_dc_level_uses_cycles_64_to_144():
    falls = cycle_start(np.arange(CYCLES + 20)) + PERIOD - 0.5 * NS - T_ENABLE
    bits = ((falls >= 64 * PERIOD) & (falls < 144 * PERIOD)).astype(float)
    assert bits.sum() == 80
    values = loop_figures.figures(make_run(cycles=CYCLES + 20, bits=bits), parameters(1.0))
    assert values["dc_error_pct"] == pytest.approx(0.0, abs=1e-9)


# POWER
def test_power_average():
    values = loop_figures.figures(make_run(), parameters())
    expected = 1.2 + 0.5 * 0.6 * 10e-9 / PERIOD
    assert values["power_mw"] == pytest.approx(expected, rel=1e-6)


# LATCH MARGIN
def margin_ns(decision):
    return (PERIOD / 2 + 0.6 * NS - decision - 0.1 * NS) / NS


def test_latch_margin_known():
    bits = np.arange(CYCLES) % 2
    decide = np.full(CYCLES, 4 * NS)
    decide[30] = PERIOD / 2 + 0.2 * NS
    decide[100] = 16 * NS
    decide[101] = 12 * NS
    values = loop_figures.figures(make_run(bits=bits, decide=decide), parameters())
    assert values["latch_margin_ns"] == pytest.approx(margin_ns(16 * NS), abs=1e-6)


def test_latch_margin_late_decision_is_negative():
    bits = np.arange(CYCLES) % 2
    decide = np.full(CYCLES, 4 * NS)
    decide[140] = PERIOD / 2 + 2 * NS
    values = loop_figures.figures(make_run(bits=bits, decide=decide), parameters())
    assert values["latch_margin_ns"] == pytest.approx(margin_ns(PERIOD / 2 + 2 * NS), abs=1e-6)
    assert values["latch_margin_ns"] < 0


def test_latch_margin_takes_last_change_of_a_cycle():
    values = loop_figures.figures(make_run(pulse=(100, 5 * NS, 14 * NS)), parameters())
    assert values["latch_margin_ns"] == pytest.approx(margin_ns(14 * NS), abs=1e-6)


def test_latch_margin_skips_cycles_without_change():
    bits = np.zeros(CYCLES)
    bits[120:] = 1
    decide = np.full(CYCLES, 15 * NS)
    values = loop_figures.figures(make_run(bits=bits, decide=decide), parameters())
    assert values["latch_margin_ns"] == pytest.approx(margin_ns(15 * NS), abs=1e-6)

    values = loop_figures.figures(make_run(), parameters())
    assert values["latch_margin_ns"] == pytest.approx(PERIOD / NS, rel=1e-9)


# CYCLE COUNT
def test_phases_before_enable_are_not_counted():
    values = loop_figures.figures(make_run(early=True), parameters())
    assert values["cycles_run"] == CYCLES


# FAILURES
def assert_fails(folder, message):
    result = run_script(folder)
    assert result.returncode != 0
    assert message in result.stderr
    assert "=" not in result.stdout


@pytest.fixture
def good_run(tmp_path):
    write_run(tmp_path, make_run(**ideal_run(0.0)), parameters())
    return tmp_path


def test_good_run_prints_every_figure(good_run):
    values = read_figures(good_run)
    assert set(values) == {"cm_error_mv", "release_cm1_mv", "release_cm2_mv", "swing_ratio", "dc_error_pct",
                           "power_mw", "latch_margin_ns", "cycles_run"}


@pytest.mark.parametrize("name", ["loop.txt", "loop_params.txt"])
def test_missing_file_fails(good_run, name):
    (good_run / name).unlink()
    assert_fails(good_run, "missing")


def test_missing_folder_fails(tmp_path):
    assert_fails(tmp_path / "absent", "missing")


def test_missing_column_fails(good_run):
    path = good_run / "loop.txt"
    rows = [line.split() for line in path.read_text().splitlines()]
    path.write_text("\n".join(" ".join(row[:7] + row[8:]) for row in rows) + "\n")
    assert_fails(good_run, "missing column phi2d")


def test_missing_parameter_fails(good_run):
    path = good_run / "loop_params.txt"
    path.write_text("".join(line + "\n" for line in path.read_text().splitlines() if not line.startswith("vcm")))
    assert_fails(good_run, "missing parameter vcm")


@pytest.mark.parametrize("garble", [
    lambda line: line[: len(line) // 2],
    lambda line: line.replace("e-", "x-", 1),
    lambda line: line + " 1.0",
])
def test_garbled_line_fails(good_run, garble):
    path = good_run / "loop.txt"
    lines = path.read_text().splitlines()
    lines[len(lines) // 2] = garble(lines[len(lines) // 2])
    path.write_text("\n".join(lines) + "\n")
    assert_fails(good_run, "loop.txt:")


def test_garbled_parameter_fails(good_run):
    path = good_run / "loop_params.txt"
    path.write_text(path.read_text().replace("vdd 1.2", "vdd 1,2"))
    assert_fails(good_run, "loop_params.txt:")


def test_nan_fails(good_run):
    path = good_run / "loop.txt"
    lines = path.read_text().splitlines()
    fields = lines[500].split()
    fields[3] = "nan"
    lines[500] = " ".join(fields)
    path.write_text("\n".join(lines) + "\n")
    assert_fails(good_run, "NaN")


@pytest.mark.parametrize("cycles", [100, CYCLES - 1])
def test_short_run_fails(tmp_path, cycles):
    write_run(tmp_path, make_run(**ideal_run(0.0, cycles=cycles), cycles=cycles), parameters())
    assert_fails(tmp_path, "phi2 falls")

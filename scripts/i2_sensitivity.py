"""The model's SNDR at 25.6 MHz against the part of x2's step that the second integrator leaves at the end of phi2.

Usage: PYTHONPATH=. python3 scripts/i2_sensitivity.py

The parameters are those of tests/cases/model_tt_6.4_sample_4.json (the model bench at tt, mismatch sample 4),
with the integrating window of 25.6 MHz and the first integrator and both OTAs' white noise made ideal, so that
kT/C, quantization and the second integrator's settling are what is left. The second integrator settles with one
pole and no slew limit, its time constant set so that the error fraction left at the end of the window is e.
Each point sums 16 seeds; about five minutes of one core in all. It is not part of CI, and signoff/integrator2.toml
takes the limit of its settling row from it.
"""
import json
import math
from pathlib import Path

from lirette import model

CASE = Path(__file__).resolve().parent.parent / "tests" / "cases" / "model_tt_6.4_sample_4.json"
WINDOW_S = 17.7e-9  # p2d rising to the end of phi2 at 25.6 MHz, as the settling benches read it
FCLK_HZ = 25.6e6
ERRORS = (None, 1e-3, 1e-2, 3e-2, 1e-1, 0.2, 0.3)


def main():
    parameters = dict(json.loads(CASE.read_text())["parameters"])
    parameters.update(window_s=WINDOW_S, ota1_tau_s=0.0, ota1_slew_v_per_s=math.inf, ota1_white_v2_hz=0.0,
                      ota2_white_v2_hz=0.0, ota2_slew_v_per_s=math.inf)
    print("error_left  ota2_tau_ns  sndr_db")
    for error in ERRORS:
        point = dict(parameters)
        point["ota2_tau_s"] = 0.0 if error is None else WINDOW_S / math.log(1 / error)
        sndr = model.sndr_point(point, FCLK_HZ, seeds=range(1, 17))
        label = "settled" if error is None else f"{error:g}"
        print(f"{label:>10}  {point['ota2_tau_s'] * 1e9:11.3f}  {sndr:7.2f}", flush=True)


if __name__ == "__main__":
    main()

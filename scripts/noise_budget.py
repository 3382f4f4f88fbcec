import json
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from lirette import model  # noqa: E402

# Each column removes one source from the model's parameters, the last keeps kT/C and quantization alone. The
# time constants stay, since they set the OTAs' noise bandwidth, and their linear settling error is near exp(-12).
IDEAL = {"ota1_gain_db": float("inf"), "ota1_slew_v_per_s": float("inf"), "ota1_offset_v": 0.0,
         "ota2_gain_db": float("inf"), "ota2_slew_v_per_s": float("inf"),
         "comparator_offset_v": 0.0, "comparator_hysteresis_v": 0.0}
QUIET = {"ota1_white_v2_hz": 0.0, "chopper_unchopped_fraction": 0.0, "ota2_white_v2_hz": 0.0,
         "comparator_noise_v_rms": 0.0}
COLUMNS = (
    ("all sources", {}, True),
    ("no kT/C", {}, False),
    ("no ota1 white", {"ota1_white_v2_hz": 0.0}, True),
    ("no ota1 flicker residue", {"chopper_unchopped_fraction": 0.0}, True),
    ("no ota2 white", {"ota2_white_v2_hz": 0.0}, True),
    ("no comparator noise", {"comparator_noise_v_rms": 0.0}, True),
    ("no gain, slew or offset error", IDEAL, True),
    ("kT/C and quantization alone", {**IDEAL, **QUIET}, True),
)


def point(path):
    """Clock rate and name of a model run folder, such as tt_fclk_mhz_25.6_sample_4."""
    name = path.parent.name
    return float(name.split("fclk_mhz_")[1].split("_")[0]) * 1e6, name


def main(paths):
    if not paths:
        sys.exit("usage: noise_budget.py RUN/parameters.json ...")
    print("| point | " + " | ".join(column for column, _, _ in COLUMNS) + " |")
    print("|---" * (len(COLUMNS) + 1) + "|")
    for path in map(Path, paths):
        fclk_hz, name = point(path)
        parameters = json.loads(path.read_text())
        figures = [model.sndr_point({**parameters, **changes}, fclk_hz, kt_c=kt_c) for _, changes, kt_c in COLUMNS]
        print(f"| {name} | " + " | ".join(f"{figure:.2f}" for figure in figures) + " |", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))

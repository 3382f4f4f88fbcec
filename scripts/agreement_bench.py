import os
import re
import sys
from pathlib import Path

import numpy as np

import loop_bench
import model_bench
from lirette import agreement, loop_figures, model

# release comes 17 to 18 cycles after enable, then 256 cycles and a few to spare
CYCLES = 280


def edit(text):
    text = re.sub(r"(?m)^\.param cycles=\d+$", f".param cycles={CYCLES}", text, count=1)
    text = re.sub(r"(?m)^(\.param vdd=.*) vin_fs=[\d.]+$", rf"\1 vin_fs={agreement.LEVEL:.6f}", text, count=1)
    text = text.replace("+ i(Vdd) i(Vrps)", "+ v(ready) i(Vdd) i(Vrps)", 1)
    text = text.replace("let bit = v(bitstream)", "let bit = v(bitstream)\nlet rdy = v(ready)", 1)
    text = text.replace("wrdata loop.txt x1p x1n x2p x2n bit phi2 phi2d power",
                        "wrdata loop.txt x1p x1n x2p x2n bit phi2 phi2d power rdy", 1)
    if f"cycles={CYCLES}" not in text or "wrdata loop.txt" not in text or " rdy" not in text:
        raise SystemExit("agreement_bench: the loop deck no longer has the lines that this bench edits")
    return text


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header = Path(os.environ["SIGNOFF_HEADER"])
    netlist = Path(os.environ["SIGNOFF_NETLIST"])

    # TRANSISTOR RUN
    attempts = loop_bench.simulate(folder, header, netlist, edit)
    if attempts is None:
        return 1
    try:
        parameters = loop_figures.read_parameters(folder / "loop_params.txt")
        waveforms = loop_figures.read_waveforms(folder / "loop.txt", loop_figures.COLUMNS + ("rdy",))
        waveforms["ready"] = waveforms.pop("rdy")
        start, x1, bits = agreement.samples(waveforms, parameters)
    except (loop_figures.FigureError, agreement.AgreementError) as error:
        print(f"agreement_bench: {error}", file=sys.stderr)
        return 1

    # MODEL REPLAY
    # The first integrator's gain and settling come from the model bench's block simulations, run again here.
    # Its offset is left out, as it was while this loop ran the integrator's schematic. The loop now runs the same
    # extracted integrator as the offset run; a replay with that offset has not been tried.
    try:
        blocks = model_bench.Parameters()
        model_bench.first_integrator(model_bench.Bench(parameters["fclk"] / 1e6), blocks)
    except model_bench.BenchFailure as failure:
        print(f"agreement_bench: {failure}", file=sys.stderr)
        return 1
    for name, value in blocks.items():
        print(f"# {name} from {blocks.sources[name]}")
        print(f"{name} = {value:.6g}")
    level = np.full(len(bits), parameters["vin_fs"])
    try:
        replayed = model.replay(dict(model.DEFAULTS, **blocks), bits, level, start)
        error = agreement.rms_error_pct(x1, replayed)
    except (model.ModelError, agreement.AgreementError) as failure:
        print(f"agreement_bench: {failure}", file=sys.stderr)
        return 1
    print(f"solver_attempts = {attempts}")
    print(f"rms_transistor = {agreement.rms(x1):.6g}")
    print(f"rms_model = {agreement.rms(replayed):.6g}")
    print(f"rms_error_pct = {error:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

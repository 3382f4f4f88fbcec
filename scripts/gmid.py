#!/usr/bin/env python3
"""Write gm/ID tables for the SG13G2 low-voltage devices from ngspice DC sweeps."""
import os
import subprocess
import sys
import tempfile

import numpy as np

MODELS = "/opt/pdk/ihp-sg13g2/libs.tech/ngspice/models"
LENGTHS = [0.13, 0.26, 0.5, 1.0]
CORNERS = [("tt", 27, 1.2), ("ss", -40, 1.08)]
WIDTH = 10.0
QUANTITIES = ["ids", "gm", "gds", "fug", "vth"]


def deck(device, corner, temp, vdd):
    sign = "n" if device == "sg13_lv_nmos" else "p"
    lines = [f"gm/ID sweep {device} {corner}",
             f".lib {MODELS}/cornerMOSlv.lib mos_{corner}",
             f".temp {temp}",
             f"Vsupply top 0 {vdd}",
             f"Vgate g 0 0",
             f"Vdrain d 0 {vdd / 2}"]
    for i, length in enumerate(LENGTHS):
        area = WIDTH * 0.34
        junction = f"as={area}p ad={area}p ps={2 * WIDTH + 0.68}u pd={2 * WIDTH + 0.68}u"
        if sign == "n":
            lines.append(f"X{i} d g 0 0 {device} w={WIDTH}u l={length}u ng=1 {junction}")
        else:
            lines.append(f"X{i} d gp top top {device} w={WIDTH}u l={length}u ng=1 {junction}")
    if sign == "p":
        lines.append(f"Egate gp top g 0 -1")  # gate measured down from the source
    saves = " ".join(f"@n.x{i}.n{device}[{q}]" for i in range(len(LENGTHS)) for q in QUANTITIES)
    lines += [".control", "set num_threads=1", f"save {saves}",
              f"dc Vgate 0 {vdd} 0.01", f"wrdata sweep.dat {saves}", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def run(device, corner, temp, vdd, workdir):
    with open(os.path.join(workdir, "sweep.sp"), "w") as handle:
        handle.write(deck(device, corner, temp, vdd))
    environment = dict(os.environ, PDK_ROOT="/opt/pdk", PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    subprocess.run(["ngspice", "-b", "sweep.sp"], cwd=workdir, env=environment,
                   stdout=subprocess.DEVNULL, stderr=subprocess.DEVNULL, check=True)
    return np.loadtxt(os.path.join(workdir, "sweep.dat"))


def main():
    output = sys.argv[1] if len(sys.argv) > 1 else "build/gmid"
    os.makedirs(output, exist_ok=True)
    with tempfile.TemporaryDirectory() as workdir:
        subprocess.run(["cp", "/opt/pdk/ihp-sg13g2/libs.tech/ngspice/.spiceinit", workdir], check=True)
        for device in ["sg13_lv_nmos", "sg13_lv_pmos"]:
            for corner, temp, vdd in CORNERS:
                data = run(device, corner, temp, vdd, workdir)
                vgs = data[:, 0]
                for i, length in enumerate(LENGTHS):
                    columns = data[:, 1 + 2 * len(QUANTITIES) * i::2][:, :len(QUANTITIES)]
                    ids, gm, gds, fug, vth = np.abs(columns.T)
                    keep = ids > 1e-12
                    table = np.column_stack([vgs, gm / ids, ids / WIDTH, gm / gds, fug / 1e9, vth])[keep]
                    name = f"{device}_{corner}_{temp}C_L{length:g}.txt"
                    np.savetxt(os.path.join(output, name), table, fmt="%.5g",
                               header="vgs gm_id id_w_a_per_um gm_gds ft_ghz vth")
                    print(name)


if __name__ == "__main__":
    main()

import os
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from . import kit

DEVICES = {
    "nfet_01v8": (1, [0.15, 0.5, 1.0, 2.0]),
    "pfet_01v8_lvt": (-1, [0.35, 0.5, 1.0, 2.0]),
    "nfet_03v3_nvt": (1, [0.5, 0.9]),
}
WIDTH = 5.0
VDS = 0.6
COLUMNS = ["vgs", "id", "gm", "gds", "cgg", "vth"]


def deck(corner, device, length, out):
    sign, _ = DEVICES[device]
    model = f"sky130_fd_pr__{device}"
    probe = f"@m.xm1.m{model}"
    area, perimeter = WIDTH * 0.29, 2 * (WIDTH + 0.29)
    return f"""gmid sweep {device} L={length} {corner}
{kit.header(corner)}
XM1 d g 0 0 {model} w={WIDTH} l={length} ad={area} as={area} pd={perimeter} ps={perimeter}
vd d 0 {sign * VDS}
vg g 0 0
.control
set num_threads=1
save {probe}[id] {probe}[gm] {probe}[gds] {probe}[cgg] {probe}[vth]
dc vg 0 {sign * 1.5} {sign * 0.01}
wrdata {out} {probe}[id] {probe}[gm] {probe}[gds] {probe}[cgg] {probe}[vth]
.endc
.end
"""


def table(path):
    data = np.loadtxt(path)
    if data.ndim != 2 or data.shape[1] != 10:
        raise RuntimeError(f"{path}: unexpected columns")
    vgs = np.abs(data[:, 0])
    current, gm, gds, cgg, vth = (np.abs(data[:, column]) for column in (1, 3, 5, 7, 9))
    return np.column_stack([vgs, current, gm, gds, cgg, vth])


def _run(stem):
    with open(stem.with_suffix(".log"), "w") as log:
        if subprocess.run(["ngspice", "-b", str(stem.with_suffix(".sp"))], stdout=log, stderr=subprocess.STDOUT).returncode != 0:
            raise RuntimeError(f"ngspice failed on {stem}.sp")
    return stem


def sweep(folder, corners=("tt", "ss_cold")):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    stems = []
    for corner in corners:
        for device, (_, lengths) in DEVICES.items():
            for length in lengths:
                stem = folder / (f"{device}_L{length:g}_{corner}".replace(".", "p"))
                stem.with_suffix(".sp").write_text(deck(corner, device, length, stem.with_suffix(".raw.txt")))
                stems.append(stem)

    # One ngspice process per core at most
    with ThreadPoolExecutor(len(os.sched_getaffinity(0))) as pool:
        done = list(pool.map(_run, stems))

    tables = {}
    for stem in done:
        data = table(stem.with_suffix(".raw.txt"))
        current = np.maximum(data[:, 1], 1e-15)
        gm_id = data[:, 2] / current
        rows = np.column_stack([data[:, 0], gm_id, current / WIDTH * 1e6, data[:, 2] / np.maximum(data[:, 3], 1e-15),
                                data[:, 2] / (2 * np.pi * np.maximum(data[:, 4], 1e-18)) / 1e9, data[:, 5]])
        np.savetxt(stem.with_suffix(".csv"), rows, delimiter=",", fmt="%.5g",
                   header="vgs_v,gm_id_per_v,id_per_w_ua_per_um,gm_gds,ft_ghz,vth_v", comments="")
        tables[stem.name] = rows
    return tables


def plot(tables, png):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    figure, axes = plt.subplots(1, 2, figsize=(9, 3.6))
    for name, rows in sorted(tables.items()):
        if not name.endswith("_tt"):
            continue
        keep = (rows[:, 1] > 3) & (rows[:, 1] < 28)
        axes[0].semilogy(rows[keep, 1], rows[keep, 2], label=name[:-3])
        axes[1].plot(rows[keep, 1], rows[keep, 3], label=name[:-3])
    axes[0].set_xlabel("gm/ID (1/V)")
    axes[0].set_ylabel("ID/W (uA/um)")
    axes[1].set_xlabel("gm/ID (1/V)")
    axes[1].set_ylabel("gm/gds")
    axes[1].legend(fontsize=6)
    for axis in axes:
        axis.grid(True, alpha=0.3)
    figure.suptitle(f"gm/ID at tt, |VDS| = {VDS} V (make gmid, ngspice, schematic devices)", fontsize=9)
    figure.tight_layout()
    figure.savefig(png, dpi=80)


if __name__ == "__main__":
    found = sweep(sys.argv[1])
    if len(sys.argv) > 2:
        plot(found, sys.argv[2])

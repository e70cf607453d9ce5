import argparse
import os
import re
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from . import kit, sim
from .logs import NUMBER, values

ROOT = sim.ROOT
BODY = ROOT / "benches" / "conversion.inc"
CELLS = ("ladder", "bias", "phases", "ctlbuf", "sampler", "ota", "comparator")
EXTRACTED_OTA = ROOT / "build" / "extracted" / "ota_fingers_joined.spice"
CYCLE_US = 0.2

# ngspice's rusage names and ours
USAGE = {
    "Circuit Equations": "equations",
    "Transient timepoints": "accepted",
    "Rejected timepoints": "rejected",
    "Transient iterations": "iterations",
    "Transient analysis time": "analysis_s",
    "Transient load time": "load_s",
    "Transient factor time": "factor_s",
    "Transient solve time": "solve_s",
    "Transient trunc time": "trunc_s",
}
READINGS = ("code", "k65", "y64_mv", "cm_error_mv", "idd_ma")


def usage(log):
    """The transient's counts and times from the output of `rusage all`."""
    found = {}
    for label, name in USAGE.items():
        match = re.search(rf"(?m)^{label}\s*=\s*({NUMBER})\s*$", log)
        if not match:
            raise ValueError(f"rusage gave no '{label}'")
        found[name] = float(match[1])
    if found["accepted"] <= 0:
        raise ValueError("rusage counted no transient time point")
    found["per_point"] = found["iterations"] / found["accepted"]
    return found


def shifted(text, cycles):
    """The conversion's control block and RST_N release moved earlier by whole clock cycles.

    Every time in microseconds in those two places moves, and the clock and input noise stay.
    """
    if cycles == 0:
        return text
    step = cycles * CYCLE_US

    def move(match):
        value = float(match[1]) - step
        if value <= 0:
            raise ValueError(f"{match[0]} cannot move {cycles} cycles earlier")
        return f"{value:.6g}u"

    def times(part):
        return re.sub(r"(?<![\w.])(\d+\.?\d*)u\b", move, part[0])

    text, count = re.subn(r"(?im)^vrstn\s.*$", times, text)
    if count != 1:
        raise ValueError("the deck has no single RST_N source")
    text, count = re.subn(r"(?ims)^\.control\b.*?^\.endc\b", times, text)
    if count != 1:
        raise ValueError("the deck has no single control block")
    return text


def deck(vin, corner, earlier=0, schematic=False):
    """One conversion as the dc_transfer bench composes it, with `rusage all` after the transient."""
    ota = ROOT / "cells" / "ota.spice" if schematic else EXTRACTED_OTA
    if not ota.exists():
        raise RuntimeError(f"no OTA netlist at {ota}; run make extracted")
    cells = [ota if cell == "ota" else ROOT / "cells" / f"{cell}.spice" for cell in CELLS]
    body = "\n".join(sim.inlined(BODY, skip=sim.leaf_cell))
    body = re.sub(r"\$ROOT\b|\$\{ROOT\}", str(ROOT), body)
    body, count = re.subn(r"(?im)^(tran\s.*)$", r"\1\nrusage all", body)
    if count != 1:
        raise RuntimeError(f"{BODY} should hold one tran line")
    body = shifted(body, earlier)
    lines = [f"conversion at {vin:+.3f} V, {corner}", kit.header(corner).rstrip("\n"),
             *(f".include {cell}" for cell in cells), body, f".param vin={vin}", ".end", ""]
    return "\n".join(lines)


def convert(vin, corner, folder, earlier=0, schematic=False):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\n")
    (folder / "conversion.sp").write_text(deck(vin, corner, earlier, schematic))
    start = time.time()
    with open(folder / "conversion.log", "w") as log:
        process = subprocess.Popen(["ngspice", "-b", "conversion.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
        _, status, resources = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)
    text = (folder / "conversion.log").read_text()
    if process.returncode != 0:
        raise RuntimeError(f"ngspice failed in {folder}")
    found = values(text)
    missing = [name for name in READINGS if name not in found]
    if missing:
        raise RuntimeError(f"the conversion in {folder} printed no {', '.join(missing)}")
    return {"vin": vin, "corner": corner, "earlier": earlier, **{name: found[name] for name in READINGS},
            **usage(text), "cpu_s": resources.ru_utime + resources.ru_stime, "wall_s": time.time() - start}


COLUMNS = [("corner", "{}"), ("vin", "{:+.2f}"), ("earlier", "{:d}"), ("code", "{:.0f}"), ("k65", "{:.0f}"),
           ("y64_mv", "{:.3f}"), ("cm_error_mv", "{:.3f}"), ("idd_ma", "{:.4f}"), ("equations", "{:.0f}"),
           ("accepted", "{:.0f}"), ("rejected", "{:.0f}"), ("iterations", "{:.0f}"), ("per_point", "{:.2f}"),
           ("load_s", "{:.1f}"), ("factor_s", "{:.1f}"), ("analysis_s", "{:.1f}"), ("cpu_s", "{:.1f}")]


def table(runs):
    rows = [[name for name, _ in COLUMNS]]
    rows += [[form.format(run[name]) for name, form in COLUMNS] for run in runs]
    widths = [max(len(row[index]) for row in rows) for index in range(len(COLUMNS))]
    return "\n".join("  ".join(cell.rjust(width) for cell, width in zip(row, widths)) for row in rows)


if __name__ == "__main__":
    parser = argparse.ArgumentParser(description="conversions with ngspice's resource counts")
    parser.add_argument("--vin", type=float, nargs="+", default=[0.3])
    parser.add_argument("--corners", nargs="+", default=["tt", "ff_cold"], choices=sorted(kit.CORNERS))
    parser.add_argument("--earlier", type=int, nargs="+", default=[0], help="release RST_N this many cycles earlier")
    parser.add_argument("--schematic", action="store_true", help="the OTA's schematic in place of its extraction")
    parser.add_argument("--jobs", type=int, default=2, choices=(1, 2))
    parser.add_argument("--out", default="build/cost")
    arguments = parser.parse_args()
    cases = [(vin, corner, earlier) for corner in arguments.corners for vin in arguments.vin for earlier in arguments.earlier]

    def one(case):
        vin, corner, earlier = case
        folder = Path(arguments.out) / f"{corner}_{vin:+.2f}_{earlier}"
        return convert(vin, corner, folder, earlier, arguments.schematic)

    with ThreadPoolExecutor(arguments.jobs) as pool:
        runs = list(pool.map(one, cases))
    print(f"{len(runs)} conversions, {arguments.jobs} at a time, "
          f"{'schematic' if arguments.schematic else 'extracted'} OTA")
    print(table(runs))
    sys.exit(0)

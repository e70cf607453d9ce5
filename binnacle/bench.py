import os
import re
import resource
import subprocess
import sys
from pathlib import Path

from . import measure, sim
from .logs import values

ROOT = Path(__file__).resolve().parent.parent
BODY = ROOT / "benches" / "conversion.inc"
DC_INPUTS = (-0.9, -0.45, 0.0, 0.45, 0.9)


def conversion_deck(vin, header, netlist):
    """The conversion deck at one input, with the corner's models and the listed cells from signoff."""
    body = "\n".join(sim.inlined(BODY, skip=sim.leaf_cell))
    body = re.sub(r"\$ROOT\b", str(ROOT), body)
    return "\n".join(["conversion at one input", f".include {header}", f".include {netlist}", body, f".param vin={vin}", ".end", ""])


def convert(vin, folder, header, netlist):
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / "conversion.sp"
    deck.write_text(conversion_deck(vin, header, netlist))
    before = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    cpu_s = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - before
    log = done.stdout + done.stderr
    (folder / "conversion.log").write_text(log)
    found = values(log)
    # A starting guess on a node that no longer exists is only a warning in ngspice, and the slow
    # fallback it brings leaves latches metastable, so it fails the run.
    errors = [line for line in log.split("\n")
              if re.match(r"\s*(Error|error:)|.*Timestep too small|.*simulation\(s\) aborted|.*non-existent node", line)]
    if done.returncode != 0 or errors or "code" not in found:
        raise RuntimeError(f"conversion at {vin:+.2f} V failed in {folder}: {(errors or ['no code printed'])[0]}")
    return found | {"cpu_s": cpu_s}


def dc_transfer():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    # One conversion at a time, because the sign-off run gives this bench one core of its own.
    runs = [convert(vin, folder / f"vin{vin:+.2f}", header, netlist) for vin in DC_INPUTS]
    codes = [run["code"] for run in runs]
    for vin, run in zip(DC_INPUTS, runs):
        tag = _tag(vin)
        print(f"code_{tag} = {run['code']:.0f}")
        print(f"k65_{tag} = {run['k65']:.0f}")
        print(f"y64_{tag}_mv = {run['y64_mv']:.4f}")
        print(f"cm_error_{tag}_mv = {run['cm_error_mv']:.3f}")
        print(f"cpu_{tag}_s = {run['cpu_s']:.1f}")
    print(f"idd_max_ma = {max(run['idd_ma'] for run in runs):.4f}")
    print(f"line_error_codes = {measure.line_error_codes(DC_INPUTS, codes):.3f}")
    print(f"abs_error_codes = {measure.abs_error_codes(DC_INPUTS, codes):.3f}")
    gain_error, offset = measure.gain_and_offset(DC_INPUTS, codes)
    print(f"gain_error_pct = {gain_error:.3f}")
    print(f"fit_offset_codes = {offset:.3f}")

    # The model's block runs also measure the integrator gain that the residue reading needs.
    from . import model
    parameters = model.agreement(folder / "model", DC_INPUTS, codes)
    for name, value in residue_figures(runs, parameters["integrator_gain"]).items():
        print(f"{name} = {value:.4f}")


def _tag(vin):
    return f"{vin:+.2f}".replace("+", "p").replace("-", "m").replace(".", "")


def residue_figures(runs, gain, vref=1.0):
    """Each DC point read from CODE, k[65] and y[64], and the line through the five readings."""
    readings = []
    for vin, run in zip(DC_INPUTS, runs):
        missing = [name for name in ("code", "k65", "y64_mv") if name not in run]
        if missing:
            raise RuntimeError(f"the conversion at {vin:+.2f} V printed no {', '.join(missing)}")
        readings.append(measure.input_from_conversion(run["code"], run["k65"], run["y64_mv"] / 1e3, vref, gain))
    figures = {f"reading_{_tag(vin)}_mv": 1e3 * reading for vin, reading in zip(DC_INPUTS, readings)}
    gain_error, offset_mv, line_mv = measure.readings_line(DC_INPUTS, readings)
    return figures | {"residue_gain": gain, "residue_gain_error_pct": gain_error,
                      "residue_offset_mv": offset_mv, "residue_line_error_mv": line_mv}


def offset():
    """Post step of the offset bench: reads its run log and prints the offset as code plus residue."""
    log = Path(os.environ["SIGNOFF_DIR"], "run.log").read_text()
    found = values(log)
    missing = [name for name in ("code", "k65", "y64_mv") if name not in found]
    if missing:
        raise RuntimeError(f"the offset run printed no {', '.join(missing)}")
    print(f"offset_mv = {measure.offset_mv(found['code'], found['k65'], found['y64_mv'] / 1e3):.4f}")


COMPARATORS = 7


def threshold_figures(found):
    """The worst of the seven threshold offsets that the comparator bench printed."""
    names = [f"threshold_offset_{index}_mv" for index in range(COMPARATORS)]
    missing = [name for name in names if name not in found]
    if missing:
        raise RuntimeError(f"the comparator run printed no {', '.join(missing)}")
    return {"threshold_offset_worst_mv": measure.worst_signed([found[name] for name in names])}


def comparator():
    """Post step of the comparator bench: prints the worst threshold offset."""
    found = values(Path(os.environ["SIGNOFF_DIR"], "run.log").read_text())
    for name, value in threshold_figures(found).items():
        print(f"{name} = {value:.4f}")


if __name__ == "__main__":
    {"dc_transfer": dc_transfer, "offset": offset, "comparator": comparator}[sys.argv[1]]()

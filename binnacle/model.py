import math
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

from . import icarus, logs, measure, sim

ROOT = Path(__file__).resolve().parent.parent
BENCHES = ROOT / "benches"
TESTBENCH = ROOT / "model" / "converter_tb.sv"
COMPARATORS = 7
BOLTZMANN = 1.380649e-23
COX_FF_UM2 = 3.9 * 8.854e-3 / 4.148e-3   # 1.8 V gate oxide, toxe 4.148 nm in the kit's models

# The model reads exactly these, in this order.
NAMES = ("vref_v", "cu_ff", "cf_ff", "cp_ff", "ota_gain_db", "ota_offset_mv", "slew_v_per_ns", "tau_ns",
         "kick_ratio", "settle_ns", "noise_uv", "seed",
         *[f"dac_unit_{index}" for index in range(COMPARATORS)],
         *[f"threshold_offset_{index}_mv" for index in range(COMPARATORS)])

# Figures that each block run must print
FIGURES = {
    "ota_ac": ("dc_gain_db",),
    "ota_settle": ("slew_v_per_ns", "tau_ns", "kick_ratio", "p2_start_ns", "p2_end_ns", "error_mv"),
    "ota_op": ("ota_offset_mv",),
    "comparator": tuple(f"threshold_offset_{index}_mv" for index in range(COMPARATORS)),
    "noise": ("sampled_noise_uv", "bias_poly_noise_uv", "mim_ca_ff_um2", "mim_dw_um"),
    "dac": ("integrator_gain", "vref_pins_v",
            *[f"dac_unit_{index}" for index in range(COMPARATORS)],
            *[f"y_end_{cycle}_v" for cycle in range(COMPARATORS + 2)]),
}

# Parameters that a block run sets after the deck's own, by deck. The comparator's decision rows
# and the OTA's range ends are not model figures, so the model skips them.
SETTINGS = {"comparator": {"decisions": 0}, "ota_op": {"range_ends": 0}, "ota_ac": {"range_ends": 0}}

# TONE
# 27 cycles in 2048 conversions of 66 clock cycles, at -1 dBFS of the 1.0 V differential full scale
CYCLES_PER_CONVERSION = 66
CONVERSIONS = 2048
TONE_CYCLES = 27
TONE_DBFS = -1.0
NOISE_SEED = 1


# BLOCK DECKS

def block_deck(deck, header, netlist):
    """A bench deck with the corner's header and signoff's netlist in place of its own cells.

    The header's parameters are given again at the end, because the last value of a parameter
    wins and the deck sets its own typical supply.
    """
    lines = sim.inlined(deck, skip=sim.leaf_cell)
    body = "\n".join(lines[1:])
    body = re.sub(r"\$ROOT\b|\$\{ROOT\}", str(ROOT), body)
    body = re.sub(r"(?im)^\s*\.end\s*$", "", body)
    defined = set(re.findall(r"(?im)^\s*\.param\s+(.*)$", body))
    names = {name.lower() for line in defined for name in re.findall(r"(\w+)\s*=", line)}
    again = [line for line in Path(header).read_text().split("\n")
             if re.match(r"\s*\.param\s+(\w+)\s*=", line, re.I)
             and re.match(r"\s*\.param\s+(\w+)", line, re.I)[1].lower() in names]
    return "\n".join([lines[0], f".include {header}", f".include {netlist}", body, *again, ".end", ""])


def with_settings(text, settings):
    """The deck with a .param line for each setting ahead of its .end; a setting that the deck lacks raises."""
    lines = text.rstrip("\n").split("\n")
    if not lines or not re.fullmatch(r"(?i)\s*\.end\s*", lines[-1]):
        raise RuntimeError("the block deck does not end with .end")
    for name, value in settings.items():
        if not re.search(rf"(?im)^\s*\.param\s+(?:.*\s)?{name}\s*=", text):
            raise RuntimeError(f"the block deck has no parameter {name}")
    given = [f".param {name}={value}" for name, value in settings.items()]
    return "\n".join([*lines[:-1], *given, lines[-1], ""])


def run_deck(name, text, folder):
    """Runs one block deck in its own folder; an error or a missing figure raises."""
    folder = Path(folder) / name
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\n")
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    before = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    cpu_s = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - before
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    errors = [line for line in log.split("\n")
              if re.match(r"\s*(Error|error:)|.*Timestep too small|.*simulation\(s\) aborted|.*non-existent node", line)]
    found = logs.values(log)
    missing = [figure for figure in FIGURES[name] if figure not in found]
    if done.returncode != 0 or errors or missing:
        reason = errors[0] if errors else f"no {', '.join(missing)}" if missing else f"exit {done.returncode}"
        raise RuntimeError(f"block run {name} failed in {folder}: {reason}")
    return found, cpu_s


def block_figures(folder, compose, log=print):
    """Runs the block decks one after the other and returns their figures by deck."""
    figures = {}
    for name in FIGURES:
        text = with_settings(compose(BENCHES / f"{name}.sp"), SETTINGS.get(name, {}))
        figures[name], cpu_s = run_deck(name, text, folder)
        log(f"cpu_{name}_s = {cpu_s:.1f}")
    return figures


# NETLIST

def subcircuit(text, name):
    """The lines of one subcircuit, with continuation lines joined."""
    joined = re.sub(r"\n\+", " ", text)
    match = re.search(rf"(?ims)^\.subckt\s+{name}\s.*?^\.ends", joined)
    if not match:
        raise RuntimeError(f"the netlist holds no subcircuit {name}")
    return match[0].split("\n")


def _instance_parameters(words):
    found = {}
    for word in words:
        if "=" in word:
            key, value = word.split("=", 1)
            found[key.lower()] = value
    return found


def _size(text):
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3}
    match = re.fullmatch(rf"({logs.NUMBER})([a-z]*)", text.strip().lower())
    if not match:
        raise RuntimeError(f"cannot read the value {text}")
    suffix = match[2][:1]
    return float(match[1]) * scale.get(suffix, 1.0)


def mim_capacitors(lines):
    """(name, nodes, w, l, count) of every cap_mim_m3_1 in the lines.

    Only m multiplies: the kit's mult scales the mismatch draw and nothing else.
    """
    found = []
    for line in lines:
        words = line.split()
        if not words or not words[0].lower().startswith("x") or "sky130_fd_pr__cap_mim_m3_1" not in [w.lower() for w in words]:
            continue
        parameters = _instance_parameters(words)
        if "w" not in parameters or "l" not in parameters:
            raise RuntimeError(f"MIM capacitor without w and l: {line.strip()}")
        count = _size(parameters.get("m", "1"))
        found.append((words[0], (words[1].upper(), words[2].upper()), _size(parameters["w"]), _size(parameters["l"]), count))
    return found


def mim_ff(width, length, count, ca_ff_um2, dw_um):
    return ca_ff_um2 * (width + dw_um) * (length + dw_um) * count


def sampler_capacitors(netlist_text, ca_ff_um2, dw_um):
    """The seven DAC units (mean of the P and N sides, fF) and Cf (mean of both sides, fF)."""
    units = {side: [0.0] * COMPARATORS for side in "PN"}
    seen = {side: [False] * COMPARATORS for side in "PN"}
    feedback = {"P": 0.0, "N": 0.0}
    for name, nodes, width, length, count in mim_capacitors(subcircuit(netlist_text, "sampler")):
        value = mim_ff(width, length, count, ca_ff_um2, dw_um)
        other = [node for node in nodes if node not in ("TOPP", "TOPN")]
        if len(other) == 1 and (match := re.fullmatch(r"BP([PN])(\d)", other[0])):
            side, index = match[1], int(match[2])
            units[side][index] += value
            seen[side][index] = True
        elif set(nodes) == {"SUMN", "OUTP"}:
            feedback["P"] += value
        elif set(nodes) == {"SUMP", "OUTN"}:
            feedback["N"] += value
    if not all(seen["P"] + seen["N"]) or not feedback["P"] or not feedback["N"]:
        raise RuntimeError("the sampler's netlist lacks a DAC unit or a feedback capacitor")
    cu = [(p + n) / 2 for p, n in zip(units["P"], units["N"])]
    return cu, (feedback["P"] + feedback["N"]) / 2


def sum_parasitic_ff(netlist_text):
    """Estimate of the capacitance at one SUM node other than Cf and the units, by part (fF).

    The pair's gates take 2/3 Cox W L (saturation, the tail is a virtual ground to a differential
    signal), behind the input chopper. Extracted wiring on SUMP and GATEP and the sampler's wire-load
    estimate on SUMP are added. Junctions of the chopper and top-plate switches (a few fF) are left out.
    """
    ota = subcircuit(netlist_text, "ota")
    gate_area = 0.0
    wiring = 0.0
    for line in ota:
        words = line.split()
        if not words:
            continue
        if words[0].lower().startswith("x") and len(words) > 5 and words[2].upper() == "GATEP" \
                and "pfet" in words[5].lower():
            parameters = _instance_parameters(words)
            count = _size(parameters.get("m", "1"))
            gate_area += _size(parameters["w"]) * _size(parameters["l"]) * count
        elif words[0].lower().startswith("c") and len(words) >= 4 \
                and {"SUMP", "GATEP"} & {words[1].upper(), words[2].upper()}:
            wiring += _size(words[3]) * 1e15
    if gate_area == 0:
        raise RuntimeError("the OTA's netlist shows no input device on GATEP")
    sampler = 0.0
    for line in subcircuit(netlist_text, "sampler"):
        words = line.split()
        if words and words[0].lower().startswith("c") and len(words) >= 4 and "SUMP" in (words[1].upper(), words[2].upper()):
            sampler += _size(words[3]) * 1e15
    return {"gate": 2 / 3 * COX_FF_UM2 * gate_area, "ota_wiring": wiring, "sampler_wiring": sampler}


# DAC RUN

def dac_steps(readings):
    """Each unit's y step (V) from y at the end of the DAC run's nine phases 2.

    Unit j flips between cycles j + 1 and j + 2, from high to low for even j, so its step is the
    second difference of cycles j to j + 2 with the sign of its flip. The other six units, the
    OTA's offset and the switches' charge cancel in it.
    """
    if len(readings) != COMPARATORS + 2:
        raise RuntimeError(f"the DAC run needs {COMPARATORS + 2} readings of y, not {len(readings)}")
    return [(-1) ** index * (readings[index + 2] - 2 * readings[index + 1] + readings[index])
            for index in range(COMPARATORS)]


def dac_units_and_gain(readings, vref):
    """Each unit's charge over the mean unit's, and the integrator gain 7 Cu / Cf, from y readings."""
    steps = dac_steps(readings)
    mean = sum(steps) / len(steps)
    if not mean > 0 or not vref > 0:
        raise RuntimeError(f"the DAC run gave a mean step of {mean} V at Vref = {vref} V")
    return [step / mean for step in steps], COMPARATORS * mean / (2 * vref)


# The deck prints its figures to six digits.
DAC_TOLERANCE = 1e-4


def dac_figures(figures):
    """Units and gain from the DAC run's readings, checked against those that the deck prints."""
    readings = [_figure(figures, "dac", f"y_end_{cycle}_v") for cycle in range(COMPARATORS + 2)]
    units, gain = dac_units_and_gain(readings, _figure(figures, "dac", "vref_pins_v"))
    printed = [_figure(figures, "dac", f"dac_unit_{index}") for index in range(COMPARATORS)]
    printed_gain = _figure(figures, "dac", "integrator_gain")
    if any(abs(a - b) > DAC_TOLERANCE for a, b in zip(units, printed)) \
            or abs(gain - printed_gain) > DAC_TOLERANCE * gain:
        raise RuntimeError("the DAC run's units or gain disagree with its readings of y")
    return units, gain


# PARAMETERS

def _figure(figures, deck, name):
    try:
        value = figures[deck][name]
    except KeyError:
        raise RuntimeError(f"block run {deck} gave no {name}") from None
    if not math.isfinite(value):
        raise RuntimeError(f"block run {deck} gave {name} = {value}")
    return value


def derive(figures, netlist_text, temp_c, vrefp, vrefn, fclk):
    """The model's parameters from the block runs' figures and the netlist's capacitors.

    Cu is the netlist's mean unit. The DAC run gives each unit's charge and the gain g, and Cf is
    set to 7 Cu / g. The OTA's finite gain is in g and again in the model, whose gain comes out
    lower by (1 + (7 Cu + Cp) / Cf) / A, a few 1e-4.
    """
    ca = _figure(figures, "noise", "mim_ca_ff_um2")
    dw = _figure(figures, "noise", "mim_dw_um")
    units, cf_drawn = sampler_capacitors(netlist_text, ca, dw)
    cu = sum(units) / len(units)
    dac_units, gain = dac_figures(figures)
    cf = COMPARATORS * cu / gain
    parasitic = sum_parasitic_ff(netlist_text)

    # Phase 1 leaves kT/C of the seven units on each side; phase 2's share comes from .noise.
    sampled = _figure(figures, "noise", "sampled_noise_uv")
    ktc_uv = 1e6 * math.sqrt(2 * BOLTZMANN * (temp_c + 273.15) / (sum(units) * 1e-15))
    settle = 0.5e9 / fclk - _figure(figures, "ota_settle", "p2_start_ns") + _figure(figures, "ota_settle", "p2_end_ns")

    parameters = {
        "vref_v": vrefp - vrefn,
        "cu_ff": cu,
        "cf_ff": cf,
        "cp_ff": sum(parasitic.values()),
        "ota_gain_db": _figure(figures, "ota_ac", "dc_gain_db"),
        "ota_offset_mv": _figure(figures, "ota_op", "ota_offset_mv"),
        "slew_v_per_ns": _figure(figures, "ota_settle", "slew_v_per_ns"),
        "tau_ns": _figure(figures, "ota_settle", "tau_ns"),
        "kick_ratio": _figure(figures, "ota_settle", "kick_ratio"),
        "settle_ns": settle,
        "noise_uv": math.hypot(sampled, ktc_uv),
        "seed": NOISE_SEED,
    }
    for index in range(COMPARATORS):
        parameters[f"dac_unit_{index}"] = dac_units[index]
    for index in range(COMPARATORS):
        name = f"threshold_offset_{index}_mv"
        parameters[name] = _figure(figures, "comparator", name)
    amplifier = 10 ** (parameters["ota_gain_db"] / 20)
    model_gain = COMPARATORS * cu / (cf * (1 + 1 / amplifier) + (COMPARATORS * cu + parameters["cp_ff"]) / amplifier)
    details = {"ktc_noise_uv": ktc_uv, "sampled_noise_uv": sampled,
               **{f"cp_{part}_ff": value for part, value in parasitic.items()},
               "integrator_gain": gain, "model_integrator_gain": model_gain, "cf_drawn_ff": cf_drawn}
    return parameters, details


def write_parameters(parameters, path):
    missing = [name for name in NAMES if name not in parameters]
    if missing:
        raise RuntimeError(f"no value for {', '.join(missing)}")
    lines = [f"{name} {parameters[name]:.9g}" for name in NAMES]
    Path(path).write_text("\n".join(lines) + "\n")


# MODEL RUNS

def model_codes(parameters_path, folder, inputs=None, amplitude=None, frequency=None, conversions=None, chop=None):
    """CODEs of the model with the controller: one per DC input, or `conversions` of a tone."""
    # vvp runs inside the folder, so the folder is made absolute for the image path.
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    plusargs = [f"frontend_params={Path(parameters_path).resolve()}", "codes=codes.txt"]
    if inputs is not None:
        (folder / "inputs.txt").write_text("".join(f"{value:.9f}\n" for value in inputs))
        plusargs.append("inputs=inputs.txt")
        expected = len(inputs)
    else:
        plusargs += [f"amplitude={amplitude:.9f}", f"frequency={frequency:.9f}", f"conversions={conversions}"]
        expected = conversions
    if chop is not None:
        plusargs.append(f"chop={int(chop)}")
    icarus.run([icarus.MODEL, icarus.CONTROLLER, TESTBENCH], "converter_tb", folder, plusargs)
    codes = np.loadtxt(folder / "codes.txt", dtype=int, ndmin=1)
    if codes.size != expected:
        raise RuntimeError(f"the model wrote {codes.size} codes, {expected} expected, in {folder}")
    return codes


def tone_frequency(fclk):
    return TONE_CYCLES * fclk / (CONVERSIONS * CYCLES_PER_CONVERSION)


def tone_sndr_db(parameters_path, folder, vref, fclk):
    amplitude = vref * 10 ** (TONE_DBFS / 20)
    codes = model_codes(parameters_path, folder, amplitude=amplitude, frequency=tone_frequency(fclk), conversions=CONVERSIONS)
    return measure.sndr_db(codes, TONE_CYCLES)


# SIGN-OFF BENCHES

def _environment(name):
    value = os.environ.get(name)
    if value is None:
        raise RuntimeError(f"{name} is not set")
    return value


def corner_conditions():
    """Temperature, VREFP, VREFN and FCLK of the corner that signoff sets."""
    return tuple(float(_environment(name)) for name in ("SIGNOFF_TEMP", "SIGNOFF_VREFP", "SIGNOFF_VREFN", "SIGNOFF_FCLK"))


def signoff_parameters(folder):
    """Block runs at signoff's corner, through its header and netlist; prints and writes the parameters.

    Returns the parameter file, Vref, the clock and the block-run parameters with the details.
    """
    header, netlist = _environment("SIGNOFF_HEADER"), _environment("SIGNOFF_NETLIST")
    temp_c, vrefp, vrefn, fclk = corner_conditions()
    figures = block_figures(folder, lambda deck: block_deck(deck, header, netlist))
    parameters, details = derive(figures, Path(netlist).read_text(), temp_c, vrefp, vrefn, fclk)
    for name, value in details.items():
        print(f"{name} = {value:.6g}")
    print(f"settle_error_mv = {figures['ota_settle']['error_mv']:.6g}")
    print(f"bias_poly_noise_uv = {figures['noise']['bias_poly_noise_uv']:.6g}")
    print("noise_uv is an estimate from .noise and kT/C: ngspice has no periodic noise analysis")
    for name in NAMES:
        print(f"param_{name} = {parameters[name]:.9g}")
    path = Path(folder) / "frontend.params"
    write_parameters(parameters, path)
    return path, vrefp - vrefn, fclk, {**parameters, **details}


def agreement(folder, inputs, transistor_codes):
    """Block runs and the model at the same inputs; prints each model code and the worst difference.

    Returns the block-run parameters, integrator_gain among them.
    """
    path, _, _, block = signoff_parameters(Path(folder) / "blocks")
    codes = model_codes(path, Path(folder) / "dc", inputs=inputs)
    for vin, code in zip(inputs, codes):
        tag = f"{vin:+.2f}".replace("+", "p").replace("-", "m").replace(".", "")
        print(f"model_code_{tag} = {code}")
    print(f"model_diff_codes = {np.max(np.abs(codes - np.asarray(transistor_codes))):.0f}")
    return block


def model_bench():
    folder = Path(_environment("SIGNOFF_DIR"))
    path, vref, fclk, _ = signoff_parameters(folder / "blocks")
    before = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    sndr = tone_sndr_db(path, folder / "tone", vref, fclk)
    cpu_s = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - before
    print(f"cpu_model_s = {cpu_s:.1f}")
    print(f"sndr_db = {sndr:.3f}")


if __name__ == "__main__":
    {"model": model_bench}[sys.argv[1]]()

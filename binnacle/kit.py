import os
import re
from pathlib import Path

CORNERS = {
    "tt": ("tt", 1.8, 27, "nom"),
    "ss_hot": ("ss", 1.62, 105, "high"),
    "ss_cold": ("ss", 1.62, -40, "high"),
    "ff_cold": ("ff", 1.98, -40, "low"),
    "ff_hot": ("ff", 1.98, 105, "low"),
}

# CROSSED CORNERS
# Run by make crossed, outside sign-off. The ss crossing at 1.98 V keeps the high passives of
# the locked ss corners.
CROSSINGS = {
    "ss_cold_1v62_low": ("ss", 1.62, -40, "low"),
    "ff_hot_1v62_high": ("ff", 1.62, 105, "high"),
    "ff_hot_1v62_low": ("ff", 1.62, 105, "low"),
    "ss_hot_1v98_high": ("ss", 1.98, 105, "high"),
    "sf_cold_1v62_high": ("sf", 1.62, -40, "high"),
    "fs_cold_1v62_high": ("fs", 1.62, -40, "high"),
    "sf_hot_1v98_low": ("sf", 1.98, 105, "low"),
    "fs_hot_1v98_low": ("fs", 1.98, 105, "low"),
    "tt_high": ("tt", 1.8, 27, "high"),
    "tt_low": ("tt", 1.8, 27, "low"),
}


def conditions(corner):
    """Process, supply, temperature and passives of a locked corner or a crossing."""
    if corner in CORNERS:
        return CORNERS[corner]
    if corner in CROSSINGS:
        return CROSSINGS[corner]
    raise KeyError(f"no corner or crossing named {corner}")


def library():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise RuntimeError("PDK_ROOT is not set")
    path = Path(root, "sky130A/libs.tech/combined/sky130.lib.spice")
    if not path.exists():
        raise RuntimeError(f"no SKY130 model library at {path}")
    return path


def _section(path, name):
    text = path.read_text()
    match = re.search(rf"^\.lib {name}[ \t]*$(.*?)^\.endl", text, re.S | re.M)
    if not match:
        raise RuntimeError(f"no section {name} in {path}")
    for line in match[1].split("\n"):
        words = [word.strip("\"'") for word in line.split()]
        if line.startswith(".lib "):
            yield from _section(path.parent / words[1], words[2])
        elif line.startswith(".include "):
            yield f".include {path.parent / words[1]}"
        elif line.startswith("."):
            yield line


def model_lines(process, passives="nom", mismatch=False):
    # Expanding the section by hand loads several times faster than a .lib call.
    section = process + ("_mm" if mismatch else "")
    text = "\n".join(_section(library(), section))
    if passives != "nom":
        text = text.replace("res_nom", f"res_{passives}").replace("cap_nom", f"cap_{passives}")
        text = text.replace("res_typical__cap_typical", f"res_{passives}__cap_{passives}")
    return text


def header(corner, seed=None):
    process, vdd, temp, passives = conditions(corner)
    lines = [model_lines(process, passives, seed is not None), f".option seed={seed or 1}", f".temp {temp}",
             f".param vdd={vdd} vrefp=1.4 vrefn=0.4 vcm=0.9 fclk=5e6"]
    return "\n".join(lines) + "\n"

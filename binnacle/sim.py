import argparse
import re
import subprocess
import sys
from pathlib import Path

from . import kit

ROOT = Path(__file__).resolve().parent.parent


def leaf_cell(path):
    # Leaf cells come from the netlist that signoff writes; the core that joins them does not.
    return path.parent.name == "cells" and path.stem != "binnacle_core"


def inlined(path, seen=(), skip=lambda path: False):
    """The file's lines with the project's .include files read in, as signoff reads a deck.

    Files for which skip(path) is true are left out.
    """
    lines = []
    for line in Path(path).read_text().split("\n"):
        match = re.match(r"""\s*\.include\s+['"]?([^'"\s]+)""", line, re.I)
        if not match or match[1].startswith("/"):
            lines.append(line)
            continue
        other = Path(path).parent / match[1]
        other = other if other.exists() else ROOT / match[1]
        if other.resolve() not in seen and not skip(other):
            lines += inlined(other, (*seen, Path(path).resolve()), skip)
    return lines


def compose(deck, corner, seed=None):
    """The deck with the corner's models and parameters, as signoff composes it, for runs by hand."""
    lines = Path(deck).read_text().split("\n")
    body = "\n".join(inlined(deck)[1:])
    body = re.sub(r"\$ROOT\b|\$\{ROOT\}", str(ROOT), body)
    body = re.sub(r"(?im)^\s*\.end\s*$", "", body)
    process, vdd, temp, passives = kit.conditions(corner)
    params = f".param vdd={vdd} vrefp=1.4 vrefn=0.4 vcm=0.9 fclk=5e6"
    return "\n".join([lines[0], kit.model_lines(process, passives, seed is not None), f".option seed={seed or 1}",
                      f".temp {temp}", body, params, ".end", ""])


def run(deck, corner, folder, seed=None):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / (Path(deck).stem + f"_{corner}.sp")
    path.write_text(compose(deck, corner, seed))
    (folder / ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\n")
    done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True)
    path.with_suffix(".log").write_text(done.stdout + done.stderr)
    return done


if __name__ == "__main__":
    parser = argparse.ArgumentParser(description="run one bench deck at one corner by hand")
    parser.add_argument("deck")
    parser.add_argument("--corner", default="tt", choices=sorted(kit.CORNERS | kit.CROSSINGS))
    parser.add_argument("--seed", type=int)
    parser.add_argument("--out", default="build/runs/hand")
    arguments = parser.parse_args()
    done = run(arguments.deck, arguments.corner, arguments.out, arguments.seed)
    sys.stdout.write(done.stdout[-20000:])
    sys.exit(done.returncode)

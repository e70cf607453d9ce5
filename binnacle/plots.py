import re
import sys
from pathlib import Path

from . import bench, measure

CORNERS = ("tt", "ss_hot", "ss_cold", "ff_cold", "ff_hot")


def dc_codes(folder):
    """The five codes of each corner's dc_transfer run, from the logs that signoff leaves."""
    found = {}
    for corner in CORNERS:
        log = Path(folder, corner, "command.log")
        if not log.exists():
            raise RuntimeError(f"no dc_transfer log at {log}")
        values = bench.values(log.read_text())
        tags = [f"code_{vin:+.2f}".replace("+", "p").replace("-", "m").replace(".", "") for vin in bench.DC_INPUTS]
        missing = [tag for tag in tags if tag not in values]
        if missing:
            raise RuntimeError(f"{log} has no {', '.join(missing)}")
        found[corner] = [values[tag] for tag in tags]
    return found


def plot_dc_transfer(folder, png):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    figure, axis = plt.subplots(figsize=(5.5, 3.4))
    for corner, codes in dc_codes(folder).items():
        errors = [code - measure.ideal_code(vin) for vin, code in zip(bench.DC_INPUTS, codes)]
        axis.plot(bench.DC_INPUTS, errors, marker="o", label=corner)
    axis.axhline(0, color="gray", linewidth=0.5)
    axis.set_xlabel("differential input (V)")
    axis.set_ylabel("CODE - ideal (codes)")
    axis.set_title("dc_transfer, extracted OTA, last signoff run (made by make plots)", fontsize=8)
    axis.legend(fontsize=7, ncol=5)
    axis.grid(True, alpha=0.3)
    figure.tight_layout()
    figure.savefig(png, dpi=80)


if __name__ == "__main__":
    plot_dc_transfer(sys.argv[1], sys.argv[2])

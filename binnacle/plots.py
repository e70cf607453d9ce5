import re
import sys
from pathlib import Path

from . import bench, logs, measure, model

CORNERS = ("tt", "ss_hot", "ss_cold", "ff_cold", "ff_hot")


def dc_codes(folder):
    """The five codes of each corner's dc_transfer run, from the logs that signoff leaves."""
    found = {}
    for corner in CORNERS:
        log = Path(folder, corner, "command.log")
        if not log.exists():
            raise RuntimeError(f"no dc_transfer log at {log}")
        values = logs.values(log.read_text())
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


def loop_curves(path):
    """Frequency with the differential and common-mode loop gains (dB) and phases (degrees)."""
    import numpy
    path = Path(path)
    if not path.exists():
        raise RuntimeError(f"no loop data at {path}")
    lines = path.read_text().split("\n")
    if lines[0].split() != ["frequency", "tdm_db", "tdm_ph", "tcm_db", "tcm_ph"]:
        raise RuntimeError(f"{path} does not start with the loop-gain columns")
    table = numpy.loadtxt(lines[1:], ndmin=2)
    if table.shape[0] < 2 or table.shape[1] != 5 or not numpy.isfinite(table).all():
        raise RuntimeError(f"{path} holds no complete loop-gain table")
    return table.T


def plot_ota_loop(folder, png):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    figure, (magnitude, phase) = plt.subplots(2, 1, sharex=True, figsize=(5.5, 4.6))
    for index, corner in enumerate(CORNERS):
        frequency, dm_db, dm_phase, cm_db, cm_phase = loop_curves(Path(folder, corner, "ota_loop.txt"))
        color = f"C{index}"
        magnitude.semilogx(frequency, dm_db, color=color, label=corner)
        magnitude.semilogx(frequency, cm_db, color=color, linestyle="--")
        phase.semilogx(frequency, dm_phase, color=color)
        phase.semilogx(frequency, cm_phase, color=color, linestyle="--")
    magnitude.axhline(0, color="gray", linewidth=0.5)
    magnitude.set_ylabel("loop gain (dB)")
    magnitude.set_ylim(-40, 100)
    magnitude.legend(fontsize=7, ncol=5)
    magnitude.set_title("ota_ac, extracted OTA, integration-phase loops (solid differential, dashed CM),\n"
                        "last signoff run (made by make plots)", fontsize=8)
    # Below about 100 Hz the bench's DC-only closure of the CM loop shapes both curves
    phase.set_xlim(1e3, 3e9)
    phase.set_xlabel("frequency (Hz)")
    phase.set_ylabel("phase (degrees)")
    for axis in (magnitude, phase):
        axis.grid(True, alpha=0.3)
    figure.tight_layout()
    figure.savefig(png, dpi=80)


def tone_codes(path):
    """The codes of the model's tone run, one a line, from the file that the model bench leaves."""
    import numpy
    path = Path(path)
    if not path.exists():
        raise RuntimeError(f"no model codes at {path}")
    codes = numpy.loadtxt(path, ndmin=1)
    if codes.size != model.CONVERSIONS or not numpy.isfinite(codes).all():
        raise RuntimeError(f"{path} holds {codes.size} codes, {model.CONVERSIONS} expected")
    return codes


def spectrum_dbfs(codes):
    """Power of each FFT bin in dB against a full-scale sine of 227.5 codes, without a window."""
    import numpy
    amplitude = numpy.abs(numpy.fft.rfft(codes - codes.mean())) * 2 / codes.size
    return 20 * numpy.log10(numpy.maximum(amplitude, 1e-12) / 227.5)


def plot_model_spectrum(folder, png):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    import numpy
    figure, axis = plt.subplots(figsize=(5.5, 3.4))
    rate = 5e6 / model.CYCLES_PER_CONVERSION
    labels = []
    for index, corner in enumerate(CORNERS):
        codes = tone_codes(Path(folder, corner, "tone", "codes.txt"))
        sndr = measure.sndr_db(codes, model.TONE_CYCLES)
        labels.append(f"{corner} {sndr:.1f} dB")
        if corner == "tt":
            bins = numpy.arange(codes.size // 2 + 1) * rate / codes.size
            axis.plot(bins[1:] / 1e3, spectrum_dbfs(codes)[1:], linewidth=0.7, color="C0")
    axis.set_xlabel("frequency (kHz)")
    axis.set_ylabel("dBFS")
    axis.set_ylim(-120, 5)
    axis.set_title("model, block parameters per corner, 998.8 Hz at -1 dBFS, 2048 conversions,\n"
                   "spectrum at tt, last signoff run (made by make plots)", fontsize=8)
    axis.text(0.98, 0.96, "SNDR\n" + "\n".join(labels), transform=axis.transAxes, ha="right", va="top",
              fontsize=7, bbox={"facecolor": "white", "edgecolor": "gray"})
    axis.grid(True, alpha=0.3)
    figure.tight_layout()
    figure.savefig(png, dpi=80)


if __name__ == "__main__":
    runs, doc = Path(sys.argv[1]), Path(sys.argv[2])
    plot_dc_transfer(runs / "dc_transfer", doc / "dc_transfer.png")
    plot_ota_loop(runs / "ota_ac", doc / "ota_loop.png")
    plot_model_spectrum(runs / "model", doc / "model_spectrum.png")

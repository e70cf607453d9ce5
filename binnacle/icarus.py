import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
MODEL = ROOT / "model" / "frontend.sv"
CONTROLLER = ROOT / "rtl" / "controller.sv"


def run(sources, top, folder, plusargs=()):
    """Compile the SystemVerilog sources with Icarus and run them; any error or $fatal raises."""
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    image = folder / f"{top}.vvp"
    compiled = subprocess.run(["iverilog", "-g2012", "-s", top, "-o", str(image), *map(str, sources)],
                              capture_output=True, text=True)
    if compiled.returncode != 0:
        raise RuntimeError(f"iverilog failed on {top}: {compiled.stderr.strip()}")
    done = subprocess.run(["vvp", "-n", str(image), *[f"+{argument}" for argument in plusargs]],
                          cwd=folder, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (folder / f"{top}.log").write_text(log)
    if done.returncode != 0 or "FATAL" in log or "ERROR" in log:
        raise RuntimeError(f"{top} failed in {folder}: {log.strip().splitlines()[-1] if log.strip() else 'no output'}")
    return log

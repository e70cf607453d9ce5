import os
import re
import sys
from pathlib import Path

from . import icarus

TESTS = icarus.ROOT / "tests"
CASES = TESTS / "cases"
SHOWN = 20

# Parameter set and plusargs of each run of the self-checking testbench
RUNS = {"ideal": ["ideal_codes"], "nonideal": []}


def figure(log, name):
    """The whole number of the one 'name = N' line of a log; a missing, repeated or garbled line raises."""
    lines = [line for line in log.splitlines() if re.match(rf"\s*{name}\s*=", line)]
    if len(lines) != 1:
        raise ValueError(f"the log has {len(lines)} lines giving {name}, not one")
    found = re.fullmatch(rf"\s*{name}\s*=\s*(\d+)\s*", lines[0])
    if not found:
        raise ValueError(f"garbled figure line: {lines[0].strip()}")
    return int(found.group(1))


def failure_lines(log):
    return [line for line in log.splitlines() if line.startswith("FAIL")]


def controller_figures(folder):
    folder = Path(folder)
    sources = [TESTS / "controller_tb.sv", icarus.CONTROLLER, icarus.MODEL]
    failures = conversions = 0
    for case, plusargs in RUNS.items():
        log = icarus.run(sources, "controller_tb", folder / case,
                         [f"frontend_params={CASES / (case + '.params')}", *plusargs])
        failures += figure(log, "failures")
        conversions += figure(log, "conversions")
        shown = failure_lines(log)
        for line in shown[:SHOWN]:
            print(f"{case}: {line}")
        if len(shown) > SHOWN:
            print(f"{case}: {len(shown) - SHOWN} more failures in {folder / case / 'controller_tb.log'}")

    sources = [TESTS / "controller_reset_tb.sv", icarus.CONTROLLER, icarus.MODEL]
    log = icarus.run(sources, "controller_reset_tb", folder / "reset", [f"frontend_params={CASES / 'ideal.params'}"])
    for line in log.splitlines():
        if line.startswith("unknown after"):
            print(line)
    unknown = figure(log, "unknown_outputs")
    return {"conversions": conversions, "failures": failures, "unknown_outputs": unknown}


if __name__ == "__main__":
    folder = sys.argv[1] if len(sys.argv) > 1 else os.environ["SIGNOFF_DIR"]
    for name, value in controller_figures(folder).items():
        print(f"{name} = {value}")

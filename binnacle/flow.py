import argparse
import json
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FLOW = ROOT / "flow"
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
CORNERS = ("slow", "fast")
UNCONSTRAINED_NS = 1e6    # OpenSTA reports INF slack as about 1e30


def values(text, names):
    """The named `name = number` figures of a tool's output; every one must be there."""
    found = {}
    for name, value in re.findall(rf"(?m)^\s*(\w+)\s*=\s*({NUMBER})\s*$", text):
        found[name] = float(value)
    missing = [name for name in names if name not in found]
    if missing:
        raise ValueError(f"no {', '.join(missing)} in the output")
    return {name: found[name] for name in names}


def make_variables(text, names):
    """Values of the flow's variables from its `print-NAME` lines."""
    found = dict(re.findall(r"(?m)^(\w+): *(.*?) *$", text))
    missing = [name for name in names if not found.get(name)]
    if missing:
        raise ValueError(f"the flow printed no {', '.join(missing)}")
    return {name: found[name] for name in names}


def route_violations(metrics_text):
    """Violations left after detailed routing, from the route step's metrics."""
    metrics = json.loads(metrics_text)
    count = metrics.get("detailedroute__route__drc_errors") if isinstance(metrics, dict) else None
    if not isinstance(count, int) or isinstance(count, bool) or count < 0:
        raise ValueError("the route metrics hold no count of detailed-routing violations")
    return count


def worst_slack_ns(slacks):
    """Least of the setup and hold slacks over the corners."""
    if not slacks:
        raise ValueError("no slack was measured")
    for name, slack in slacks.items():
        if not abs(slack) < UNCONSTRAINED_NS:
            raise ValueError(f"{name} is {slack}, so no path was timed")
    return min(slacks.values())


def run(command, log, **options):
    with open(log, "w") as out:
        done = subprocess.run(command, stdout=out, stderr=subprocess.STDOUT, text=True, **options)
    if done.returncode != 0:
        tail = Path(log).read_text().splitlines()[-20:]
        raise RuntimeError(f"{command[0]} failed, see {log}:\n" + "\n".join(tail))
    return Path(log).read_text()


def flow_command(work, cores, *targets):
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home:
        raise RuntimeError("FLOW_HOME is not set")
    return ["make", "-f", f"{flow_home}/Makefile", f"DESIGN_CONFIG={FLOW / 'config.mk'}",
            f"WORK_HOME={work}", f"NUM_CORES={cores}", *targets]


def openroad(script, log, results, liberty):
    environment = os.environ | {"CONTROLLER_RESULTS": results, "CONTROLLER_LIBERTY": liberty,
                                "CONTROLLER_SDC": str(FLOW / "controller.sdc")}
    return run(["openroad", "-exit", "-no_init", "-threads", "1", str(FLOW / script)], log, env=environment)


def main():
    parser = argparse.ArgumentParser(description="stock OpenROAD flow of the controller and its figures")
    parser.add_argument("work", nargs="?", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--cores", type=int, default=1)
    arguments = parser.parse_args()
    if not arguments.work:
        parser.error("give a work folder or set SIGNOFF_DIR")
    work = Path(arguments.work).resolve()
    work.mkdir(parents=True, exist_ok=True)

    # FLOW
    # The flow starts afresh, so that no step of an older run is reused. It writes into its work
    # folder alone, and is started there because some steps write into the current folder.
    for folder in ("logs", "objects", "reports", "results"):
        shutil.rmtree(work / folder, ignore_errors=True)
    run(flow_command(work, arguments.cores), work / "flow.log", cwd=work)
    printed = run(flow_command(work, arguments.cores, "print-RESULTS_DIR", "print-LOG_DIR", "print-LIB_FILES",
                               "print-SLOW_LIB_FILES", "print-FAST_LIB_FILES"), work / "variables.log", cwd=work)
    names = ["RESULTS_DIR", "LOG_DIR", "LIB_FILES", "SLOW_LIB_FILES", "FAST_LIB_FILES"]
    variables = make_variables(printed, names)
    results = variables["RESULTS_DIR"]

    # SLACK
    # Each corner is timed alone, with its own Liberty on the routed layout and the flow's extraction.
    slacks = {}
    for corner in CORNERS:
        liberty = variables[f"{corner.upper()}_LIB_FILES"]
        if len(liberty.split()) != 1:
            raise RuntimeError(f"{corner} corner has more than one Liberty file: {liberty}")
        text = openroad("slack.tcl", work / f"slack_{corner}.log", results, liberty)
        for kind, slack in values(text, ["setup_slack_ns", "hold_slack_ns"]).items():
            slacks[kind.replace("_slack", f"_slack_{corner}")] = slack

    # ROUTING
    metrics = Path(variables["LOG_DIR"], "5_2_route.json")
    if not metrics.is_file():
        raise RuntimeError(f"no route metrics at {metrics}")
    violations = route_violations(metrics.read_text())

    # POWER AND CELLS
    typical = variables["LIB_FILES"].split()
    if len(typical) != 1 or not typical[0].endswith("sky130_fd_sc_hd__tt_025C_1v80.lib"):
        raise RuntimeError(f"the typical Liberty is not the one expected: {variables['LIB_FILES']}")
    text = openroad("power.tcl", work / "power.log", results, typical[0])
    power = values(text, ["power_uw", "leakage_power_uw", "cells", "cell_area_um2", "die_area_um2"])

    print(f"worst_slack_ns = {worst_slack_ns(slacks):.4f}")
    for name, slack in slacks.items():
        print(f"{name} = {slack:.4f}")
    print(f"route_violations = {violations}")
    print(f"power_uw = {power['power_uw']:.3f}")
    print(f"leakage_power_uw = {power['leakage_power_uw']:.5f}")
    print(f"cells = {power['cells']:.0f}")
    print(f"cell_area_um2 = {power['cell_area_um2']:.1f}")
    print(f"die_area_um2 = {power['die_area_um2']:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (RuntimeError, ValueError, OSError) as error:
        print(f"controller flow: {error}", file=sys.stderr)
        sys.exit(1)

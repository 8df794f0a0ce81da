#!/usr/bin/env python3
# Controller through the stock OpenROAD flow

import json
import math
import os
import re
import shutil
import signal
import subprocess
import sys
from pathlib import Path

FLOW_DIR = Path(__file__).resolve().parent
PROJECT_DIR = FLOW_DIR.parent
CONFIG = FLOW_DIR / "config.mk"
PLATFORM = "sky130hd"
DESIGN = "ctrl"
CORNERS = ("slow", "fast")
FLOW_SECONDS = 15 * 60
STA_SECONDS = 3 * 60
NS_PER_UNIT = {"fs": 1e-6, "ps": 1e-3, "ns": 1.0, "us": 1e3}
DERATE = 0.05

# The flow reports only the worse of its two corners, so each corner is timed
# again here on the final database with that corner's Liberty alone.
CORNER_STA = """\
read_db $::env(RESULTS_DIR)/6_final.odb
foreach liberty $::env(CORNER_LIBERTY) { read_liberty $liberty }
read_sdc $::env(RESULTS_DIR)/6_final.sdc
read_spef $::env(RESULTS_DIR)/6_final.spef
sta::redirect_file_begin $::env(CORNER_REPORT)
report_units
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
report_checks -path_delay max -format full_clock_expanded -digits 4
report_checks -path_delay min -format full_clock_expanded -digits 4
sta::redirect_file_end
"""


class FlowError(Exception):
    pass


def read_text(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise FlowError(f"can't read {path}: {error.strerror}") from None


def read_make_variable(text, name):
    """Words of NAME from the flow's print-NAME output."""
    found = [line[len(name) + 1:].split() for line in text.splitlines() if line.startswith(name + ":")]
    if len(found) != 1 or not found[0]:
        raise FlowError(f"the flow gives no value for {name}")
    return found[0]


def read_route_violations(text):
    """DRC errors and antenna-violating nets left by the detailed router's metrics."""
    try:
        metrics = json.loads(text)
    except json.JSONDecodeError as error:
        raise FlowError(f"route metrics are not JSON: {error}") from None
    total = 0
    for key in ("detailedroute__route__drc_errors", "detailedroute__antenna__violating__nets"):
        value = metrics.get(key) if isinstance(metrics, dict) else None
        if not isinstance(value, int) or isinstance(value, bool) or value < 0:
            raise FlowError(f"route metrics have no count {key}")
        total += value
    return total


def read_derates(text):
    """Early and late derates that write_sdc left in the flow's SDC, at least DERATE each."""
    derates = {}
    for side in ("early", "late"):
        values = re.findall(rf"^set_timing_derate -{side} (\S+)\s*$", text, re.MULTILINE)
        if len(values) != 1:
            raise FlowError(f"the SDC has no single {side} derate")
        try:
            derates[side] = float(values[0])
        except ValueError:
            raise FlowError(f"{side} derate {values[0]!r} is not a number") from None
    early, late = derates["early"], derates["late"]
    if early > 1 - DERATE + 1e-9 or late < 1 + DERATE - 1e-9:
        raise FlowError(f"the SDC derates by {early} and {late}, less than {DERATE:.0%}")
    return early, late


def read_corner_slacks(text):
    """Worst setup and hold slack in ns from one corner's report, recovery and removal included."""
    units = re.findall(r"^\s*time\s+(\d*\.?\d*)\s*(fs|ps|ns|us)\s*$", text, re.MULTILINE)
    if len(units) != 1:
        raise FlowError("the timing report gives no time unit")
    scale, prefix = units[0]
    ns_per_unit = float(scale or 1) * NS_PER_UNIT[prefix]

    slacks = {}
    for side in ("max", "min"):
        values = re.findall(rf"^worst slack {side} (\S+)\s*$", text, re.MULTILINE)
        if len(values) != 1:
            raise FlowError(f"the timing report has no single worst {side} slack")
        try:
            value = float(values[0])
        except ValueError:
            raise FlowError(f"worst {side} slack {values[0]!r} is not a number") from None
        if not math.isfinite(value):
            raise FlowError(f"worst {side} slack is {values[0]}, so nothing is constrained")
        slacks[side] = value * ns_per_unit
    return slacks["max"], slacks["min"]


def figure_lines(violations, slacks):
    lines = [f"route_violations = {violations}"]
    lines += [f"slack_{corner}_ns = {slacks[corner]:.4f}" for corner in CORNERS]
    return lines


def progress(message):
    print(f"flow: {message}", file=sys.stderr, flush=True)


def run(command, log, seconds, cwd, env=None):
    # Run in a session of its own so that a time-out ends the tools too
    with open(log, "w") as output:
        process = subprocess.Popen(command, cwd=cwd, env=env, stdout=output, stderr=subprocess.STDOUT,
                                   start_new_session=True)
        try:
            code = process.wait(timeout=seconds)
        except subprocess.TimeoutExpired:
            os.killpg(process.pid, signal.SIGKILL)
            process.wait()
            raise FlowError(f"{command[0]} timed out after {seconds} s, see {log}") from None
    if code != 0:
        tail = "".join(read_text(log).splitlines(keepends=True)[-30:])
        raise FlowError(f"{command[0]} failed with exit code {code}, see {log}\n{tail}")


def main():
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not Path(flow_home, "Makefile").is_file():
        raise FlowError("FLOW_HOME does not point to the OpenROAD flow scripts")
    work = Path(os.environ.get("SIGNOFF_DIR") or PROJECT_DIR / "build" / "flow").resolve()
    work.mkdir(parents=True, exist_ok=True)
    make = ["make", "-f", str(Path(flow_home, "Makefile")), f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}"]

    # Start from empty flow folders
    for folder in ("logs", "objects", "reports", "results"):
        shutil.rmtree(work / folder, ignore_errors=True)
    stage = f"{PLATFORM}/{DESIGN}/base"
    logs, reports, results = (work / folder / stage for folder in ("logs", "reports", "results"))

    # Run the flow
    progress(f"running the flow in {work}")
    run(make + ["finish"], work / "flow.log", FLOW_SECONDS, work)
    violations = read_route_violations(read_text(logs / "5_2_route.json"))
    progress(f"routed with {violations} violations")

    # Check that the final SDC still carries the derates
    early, late = read_derates(read_text(results / "6_final.sdc"))
    progress(f"final SDC derates by {early} early and {late} late")

    # Time each corner alone
    printed = subprocess.run(make + ["-s"] + [f"print-{corner.upper()}_LIB_FILES" for corner in CORNERS],
                             cwd=work, capture_output=True, text=True, timeout=STA_SECONDS)
    if printed.returncode != 0:
        raise FlowError(f"make can't print the corners' Liberty files\n{printed.stderr}")
    script = work / "corner_sta.tcl"
    script.write_text(CORNER_STA)
    slacks = {}
    for corner in CORNERS:
        report = reports / f"6_sta_{corner}.rpt"
        env = dict(os.environ, RESULTS_DIR=str(results), CORNER_REPORT=str(report),
                   CORNER_LIBERTY=" ".join(read_make_variable(printed.stdout, f"{corner.upper()}_LIB_FILES")))
        progress(f"timing the {corner} corner")
        run(["openroad", "-no_init", "-no_splash", "-exit", str(script)], logs / f"6_sta_{corner}.log",
            STA_SECONDS, work, env)
        setup, hold = read_corner_slacks(read_text(report))
        progress(f"{corner} setup slack {setup:.4f} ns, hold slack {hold:.4f} ns")
        slacks[corner] = min(setup, hold)

    print("\n".join(figure_lines(violations, slacks)))


if __name__ == "__main__":
    try:
        main()
    except (FlowError, subprocess.TimeoutExpired) as error:
        print(f"flow: error: {error}", file=sys.stderr)
        sys.exit(1)

"""Logic bench: the controller around the channel model in Icarus"""

import argparse
import os
import re
import subprocess
import sys
import threading
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONTROLLER = "logic/ctrl.sv"
MODEL = "model/channel_model.sv"
BENCH = "benches/logic_tb.sv"
RESET_TEST = "benches/logic_reset_tb.sv"
PARAMETERS = "model/parameters_tt.txt"
SEED = 1
MINUTES = 5
OUTPUT_BITS = 18
STATE_BITS = 38

PLAN = re.compile(r"plan (\d+) cases")
VERDICT = re.compile(r"case (\w+): (pass|miss)(?: \(.+\))?")
RESULT = re.compile(r"result (\w+) (\d+)")


class ResultError(ValueError):
    """A transcript whose result lines are missing, garbled or incomplete."""


class SimulationError(RuntimeError):
    """A compile or simulation that failed, crashed or ran out of time."""


def results(text):
    """{name: count} of the 'result NAME N' lines, each printed once."""
    found = {}
    for line in text.splitlines():
        if not line.startswith("result"):
            continue
        match = RESULT.fullmatch(line.strip())
        if not match:
            raise ResultError(f"garbled result line: {line!r}")
        name, count = match[1], int(match[2])
        if name in found:
            raise ResultError(f"result {name} printed twice")
        found[name] = count
    return found


def needed(found, names):
    missing = [name for name in names if name not in found]
    if missing:
        raise ResultError("no result line for " + ", ".join(missing))


def bench_figures(text):
    """bench_failures and bench_cases, checked against the plan and the verdict of each case."""
    lines = [line.strip() for line in text.splitlines()]
    plans = [int(match[1]) for line in lines if (match := PLAN.fullmatch(line))]
    if len(plans) != 1:
        raise ResultError(f"{len(plans)} plan lines, not one")

    verdicts = []
    for line in lines:
        if line.startswith("case "):
            match = VERDICT.fullmatch(line)
            if not match:
                raise ResultError(f"garbled verdict line: {line!r}")
            verdicts.append(match.groups())
    names = [name for name, _ in verdicts]
    if len(set(names)) != len(names):
        raise ResultError("a case was judged twice")
    misses = [name for name, verdict in verdicts if verdict == "miss"]

    if len(verdicts) != plans[0]:
        raise ResultError(f"{len(verdicts)} cases judged of {plans[0]} planned")
    found = results(text)
    needed(found, ["bench_cases", "bench_failures"])
    if found["bench_cases"] != len(verdicts):
        raise ResultError(f"bench_cases {found['bench_cases']} against {len(verdicts)} verdicts")
    if found["bench_failures"] != len(misses):
        raise ResultError(f"bench_failures {found['bench_failures']} against {len(misses)} misses")
    if not verdicts:
        raise ResultError("no case was judged")
    return {"bench_failures": len(misses), "bench_cases": len(verdicts)}


def reset_figures(text):
    """reset_unknown_outputs, the unknown output and state bits.

    Refused unless outputs were checked both in reset and after it, and the
    controller finished its calibration and sampled reads after the release.
    """
    found = results(text)
    needed(found, ["reset_checks_held", "reset_checks_released", "reset_calibration_ended", "reset_read_samples",
                   "reset_unknown_state", "reset_unknown_outputs"])
    if found["reset_checks_held"] == 0 or found["reset_checks_released"] == 0:
        raise ResultError("the reset test checked no outputs in reset or none after it")
    if found["reset_calibration_ended"] != 1 or found["reset_read_samples"] == 0:
        raise ResultError("the controller did not finish calibration and sample reads after reset")
    if found["reset_unknown_state"] > STATE_BITS or found["reset_unknown_outputs"] > OUTPUT_BITS + STATE_BITS:
        raise ResultError(f"{found['reset_unknown_outputs']} unknown bits of {OUTPUT_BITS} outputs and {STATE_BITS} state")
    if found["reset_unknown_state"] > found["reset_unknown_outputs"]:
        raise ResultError("more unknown state bits than unknown bits in all")
    return {"reset_unknown_outputs": found["reset_unknown_outputs"]}


def shown(path):
    path = Path(path).resolve()
    return path.relative_to(ROOT) if path.is_relative_to(ROOT) else path


def compile_bench(sources, program):
    """Compile a testbench with Icarus, in SystemVerilog 2012."""
    print(f"logic: compiling {' '.join(str(shown(source)) for source in sources)}", file=sys.stderr)
    program.unlink(missing_ok=True)
    try:
        done = subprocess.run(["iverilog", "-g2012", "-o", str(program), *map(str, sources)],
                              capture_output=True, text=True, timeout=MINUTES * 60)
    except (OSError, subprocess.TimeoutExpired) as error:
        raise SimulationError(f"iverilog did not run: {error}") from None
    sys.stderr.write(done.stdout + done.stderr)
    if done.returncode != 0 or not program.is_file():
        raise SimulationError(f"iverilog exited with {done.returncode} on {shown(sources[0])}")


def simulate(program, arguments, log):
    """Run a compiled bench, echo its lines as they come, and return its transcript."""
    command = ["vvp", "-n", str(program), *arguments]
    try:
        process = subprocess.Popen(command, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    except OSError as error:
        raise SimulationError(f"vvp did not start: {error}") from None

    # Kill a hung run, so a time-out ends as a failure and not as a short transcript
    timer = threading.Timer(MINUTES * 60, process.kill)
    timer.start()
    lines = []
    try:
        for line in process.stdout:
            sys.stderr.write(line)
            lines.append(line)
        code = process.wait()
    finally:
        expired = not timer.is_alive()
        timer.cancel()
    text = "".join(lines)
    log.write_text(text)
    if expired:
        raise SimulationError(f"{program.name} was stopped after {MINUTES} minutes; see {log}")
    if code != 0:
        raise SimulationError(f"vvp exited with {code} on {program.name}; see {log}")
    return text


def block_parameters(folder, header, circuit):
    """Model parameters from the model bench's own block runs, written into the run folder."""
    from . import bench_model, model_runs, netlist, records

    temperature = float(os.environ.get("SIGNOFF_TEMP", "27"))
    corner = os.environ.get("SIGNOFF_CORNER", "tt")
    print(f"logic: block runs at {corner} for the model's parameters", file=sys.stderr)
    try:
        values, _ = bench_model.block_runs(folder, header, circuit, temperature)
    except (bench_model.BenchError, model_runs.ModelError, records.RecordError, netlist.NetlistError, ValueError) as error:
        raise SimulationError(f"the block runs failed: {error}") from None
    path = folder / "parameters.txt"
    model_runs.write_parameters(path, values, [f"Channel model parameters at {corner}",
                                               "From the logic bench's own ngspice block runs"])

    # Say how far the committed file has drifted from this run
    committed = ROOT / PARAMETERS
    if committed.is_file():
        try:
            kept = model_runs.read_parameters(committed)
        except model_runs.ModelError as error:
            print(f"logic: {shown(committed)} cannot be read ({error})", file=sys.stderr)
        else:
            for name in ("gain_a", "gain_b", "trim_step_a", "cmp_coupling", "vpix_reset_a", "cmp_noise"):
                if name in kept and values[name]:
                    print(f"logic: {name} in {shown(committed)} lies {(kept[name] / values[name] - 1) * 100:+.3f}% "
                          "from this run", file=sys.stderr)
    return path


def main(argv=None):
    parser = argparse.ArgumentParser(description="Run the logic bench and the reset test in Icarus")
    parser.add_argument("--bench", default=ROOT / BENCH, type=Path)
    parser.add_argument("--reset-test", default=ROOT / RESET_TEST, type=Path)
    parser.add_argument("--parameters", type=Path,
                        help="model parameters; by default the bench's own block runs under signoff, "
                             f"or {PARAMETERS} by hand")
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic_bench", type=Path)
    options = parser.parse_args(argv)
    folder = options.folder.resolve()
    folder.mkdir(parents=True, exist_ok=True)
    header, circuit = os.environ.get("SIGNOFF_HEADER"), os.environ.get("SIGNOFF_NETLIST")

    try:
        # Take the parameters from the block runs where signoff gives a circuit
        if options.parameters is None and header and circuit:
            options.parameters = block_parameters(folder, header, circuit)
        elif options.parameters is None:
            options.parameters = ROOT / PARAMETERS
            print(f"logic: no circuit given, so the bench runs on {PARAMETERS}", file=sys.stderr)

        # Controller around the channel model
        program = folder / "logic_tb.vvp"
        compile_bench([options.bench, ROOT / CONTROLLER, ROOT / MODEL], program)
        print(f"logic: running the bench with {shown(options.parameters)}, seed {SEED}", file=sys.stderr)
        text = simulate(program, [f"+parameters={options.parameters}", f"+seed={SEED}"], folder / "logic_tb.log")
        figures = bench_figures(text)

        # Controller alone, through reset
        program = folder / "logic_reset_tb.vvp"
        compile_bench([options.reset_test, ROOT / CONTROLLER], program)
        print("logic: running the reset test", file=sys.stderr)
        text = simulate(program, [], folder / "logic_reset_tb.log")
        figures |= reset_figures(text)
    except (ResultError, SimulationError) as error:
        print(f"logic: no figures, {error}", file=sys.stderr)
        return 1

    for name in ("bench_failures", "bench_cases", "reset_unknown_outputs"):
        print(f"{name} = {figures[name]}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

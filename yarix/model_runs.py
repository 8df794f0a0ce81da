"""Runs of the channel model in Icarus"""

import re
import subprocess
from pathlib import Path

from . import model_record
from .model_decks import MID_CODE, ROOT

SOURCES = [ROOT / "model" / "model_tb.sv", ROOT / "model" / "channel_model.sv", ROOT / "logic" / "ctrl.sv"]
FAILURE = re.compile(r"^\s*(FATAL|ERROR|Error|error)\b|\$fatal|model_tb: .*(cannot|unreadable|holds no)", re.M)


class ModelError(RuntimeError):
    """A model run that failed or gave no record."""


def read_parameters(path):
    """Parameters as name -> value, from 'name value' lines with # comments."""
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"{path}: no such parameter file")
    values = {}
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        fields = line.split("#")[0].split()
        if not fields:
            continue
        try:
            name, value = fields[0], float(fields[1])
        except (IndexError, ValueError):
            raise ModelError(f"{path}:{number}: '{line}' is not a name and a number") from None
        if len(fields) != 2:
            raise ModelError(f"{path}:{number}: '{line}' is not a name and a number")
        values[name] = value
    return values


def write_parameters(path, values, comments=()):
    lines = [f"# {comment}" for comment in comments]
    lines += [f"{name} {value:.9g}" for name, value in values.items()]
    Path(path).write_text("\n".join(lines) + "\n")


def port_gains(values, code, half=0):
    """Both port gains with port A at a trim code and half step, as the model sets them."""
    return (values["gain_a"] * (1 + values["trim_step_a"] * (code - MID_CODE) + values["half_step_a"] * half),
            values["gain_b"])


def compile_model(folder):
    """Build the testbench, the model and the controller once for every run in a folder."""
    folder = Path(folder)
    target = folder / "model_tb.vvp"
    log = folder / "iverilog.log"
    with open(log, "w") as stream:
        done = subprocess.run(["iverilog", "-g2012", "-o", str(target), *map(str, SOURCES)],
                              cwd=folder, stdout=stream, stderr=subprocess.STDOUT, timeout=300)
    if done.returncode != 0 or not target.is_file():
        raise ModelError(f"iverilog failed, see {log}")
    return target


def run(compiled, name, parameters, reads, seed, charges=None, ripple=None, quiet_after_trim=False, code=None,
        half=0, early=None, minutes=20):
    """Run the model under the controller and return its checked record.

    charges are (port A, port B) pairs in coulombs, one for each read in turn.
    ripple is (amplitude in V, frequency in Hz) on VPIXEL. code and half force
    port A's bank code and half step in place of the controller's, and early (in seconds after TX
    falls) adds an early row to each read.
    """
    compiled = Path(compiled)
    folder = compiled.parent
    record = folder / f"{name}.txt"
    record.unlink(missing_ok=True)
    arguments = ["vvp", "-n", str(compiled), f"+parameters={parameters}", f"+record={record}",
                 f"+reads={reads}", f"+seed={seed}"]
    if charges:
        charge_file = folder / f"{name}_charges.txt"
        charge_file.write_text("".join(f"{first:.9g} {second:.9g}\n" for first, second in charges))
        arguments.append(f"+charges={charge_file}")
    if ripple:
        arguments += [f"+ripple_amplitude={ripple[0]:.9g}", f"+ripple_hz={ripple[1]:.9g}"]
    if quiet_after_trim:
        arguments.append("+quiet_after_trim")
    if code is not None:
        if not 0 <= code <= 63:
            raise ModelError(f"code {code} is not a bank code")
        if half not in (0, 1):
            raise ModelError(f"half step {half} is not 0 or 1")
        arguments += [f"+code={int(code)}", f"+half={int(half)}"]
    if early is not None:
        arguments.append(f"+early_ns={early * 1e9:.6g}")

    log = folder / f"{name}.log"
    try:
        with open(log, "w") as stream:
            done = subprocess.run(arguments, cwd=folder, stdout=stream, stderr=subprocess.STDOUT, timeout=minutes * 60)
    except subprocess.TimeoutExpired:
        raise ModelError(f"the model run {name} had not finished after {minutes} minutes") from None
    text = log.read_text(errors="replace")
    if done.returncode != 0 or FAILURE.search(text):
        raise ModelError(f"the model run {name} failed, see {log}")
    try:
        return model_record.read(record)
    except model_record.RecordError as error:
        raise ModelError(str(error)) from None

"""Records and figures of the channel model's reads"""

from pathlib import Path

import numpy as np

from .records import RecordError

HEADER = "# kind index time_us code half clip pre_a pre_b post_a post_b"
COLUMNS = ["index", "time_us", "code", "half", "clip", "pre_a", "pre_b", "post_a", "post_b"]
KINDS = ("cal", "read", "early")


def read(path):
    """Calibration, read and early rows of a model testbench record, as {kind: {column: array}}.

    A record must open with its header, number each kind's rows from 0 without
    a gap, and close with an end line that counts every kind. An early row holds
    the read's pre samples and, in the post columns, the outputs a set time
    after the transfer.
    """
    path = Path(path)
    if not path.is_file():
        raise RecordError(f"{path}: no such record")
    lines = path.read_text(errors="replace").splitlines()
    if not lines or lines[0].strip() != HEADER:
        raise RecordError(f"{path}: the record does not open with its header")

    rows = {kind: [] for kind in KINDS}
    closed = None
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if not fields:
            continue
        if closed is not None:
            raise RecordError(f"{path}:{number}: a line after the end")
        if fields[0] == "end":
            try:
                closed = [int(field) for field in fields[1:]]
            except ValueError:
                raise RecordError(f"{path}:{number}: '{line}' is not an end line") from None
            if len(closed) != len(KINDS):
                raise RecordError(f"{path}:{number}: '{line}' is not an end line")
            continue
        if fields[0] not in KINDS or len(fields) != len(COLUMNS) + 1:
            raise RecordError(f"{path}:{number}: '{line}' is not a row of {len(COLUMNS)} values")
        try:
            values = [float(field) for field in fields[1:]]
        except ValueError:
            raise RecordError(f"{path}:{number}: '{line}' is not numeric") from None
        if not np.all(np.isfinite(values)):
            raise RecordError(f"{path}:{number}: '{line}' is not finite")
        if values[0] != len(rows[fields[0]]):
            raise RecordError(f"{path}:{number}: {fields[0]} row {values[0]:g} where {len(rows[fields[0]])} was due")
        if not (0 <= values[2] <= 63 and values[2] == int(values[2]) and values[3] in (0, 1) and values[4] in (0, 1)):
            raise RecordError(f"{path}:{number}: code {values[2]:g}, half step {values[3]:g} or clip {values[4]:g} "
                              "out of range")
        rows[fields[0]].append(values)

    if closed is None:
        raise RecordError(f"{path}: the record has no end line, so the run stopped early")
    held = [len(rows[kind]) for kind in KINDS]
    if closed != held:
        raise RecordError(f"{path}: the end line counts {closed}, the record holds {held}")
    return {kind: {name: np.array([row[index] for row in found]) for index, name in enumerate(COLUMNS)}
            for kind, found in rows.items()}


def steps(rows):
    """Each read's output step of both ports, post sample less pre sample."""
    return rows["post_a"] - rows["pre_a"], rows["post_b"] - rows["pre_b"]


def noise_at_fd(outputs, gain_a, gain_b):
    """RMS of a series of differential outputs, referred to FD over the mean port gain."""
    outputs = np.asarray(outputs, float)
    if outputs.size < 100:
        raise ValueError(f"{outputs.size} reads are too few for a noise figure")
    if not np.all(np.isfinite(outputs)):
        raise ValueError("the outputs must be finite")
    if gain_a <= 0 or gain_b <= 0:
        raise ValueError("the port gains must be positive")
    return float(np.std(outputs) / ((gain_a + gain_b) / 2))


def dynamic_range_db(swing, noise):
    """Swing over rms noise, in dB."""
    if swing <= 0 or noise <= 0:
        raise ValueError("the swing and the noise must be positive")
    return float(20 * np.log10(swing / noise))


def sine_amplitude(time, values, frequency):
    """Amplitude of a sine of known frequency in a series, by least squares with an offset.

    The series must cover at least one period, so that its sine and cosine
    parts stand apart.
    """
    time, values = np.asarray(time, float), np.asarray(values, float)
    if time.size != values.size or time.size < 8:
        raise ValueError("a sine fit needs eight or more matching samples")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(values))):
        raise ValueError("the series must be finite")
    if frequency <= 0 or np.ptp(time) * frequency < 1:
        raise ValueError("the series must cover at least one period of the sine")
    phase = 2 * np.pi * frequency * time
    basis = np.column_stack([np.sin(phase), np.cos(phase), np.ones(time.size)])
    if np.linalg.matrix_rank(basis) < 3:
        raise ValueError("the samples cannot tell the sine from the cosine at this frequency")
    (sine, cosine, _), *_ = np.linalg.lstsq(basis, values, rcond=None)
    return float(np.hypot(sine, cosine))


def fs_error_pct(model, transistor):
    """Model against transistors on one output, in % of the transistor value."""
    if not (np.isfinite(model) and np.isfinite(transistor)) or transistor == 0:
        raise ValueError("the full-scale outputs must be finite, and the transistor one not zero")
    return float(abs(model - transistor) / abs(transistor) * 100)


def relative_difference(first, second):
    """Difference of two transfers over their mean, signed as first less second."""
    if not (np.isfinite(first) and np.isfinite(second)) or first + second == 0:
        raise ValueError("the transfers must be finite and their mean not zero")
    return float((first - second) / ((first + second) / 2))

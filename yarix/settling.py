"""Settling"""

import numpy as np


def settle_time(time, signal, start, tolerance=1e-3, final=None):
    """Time from start to the last instant the signal lies outside tolerance x step of its final value.

    The step runs from the value at start to the final value (the last sample
    unless given). Returns 0 if the signal never leaves the band after start.
    """
    time, signal = np.asarray(time, float), np.asarray(signal, float)
    if time.size != signal.size or time.size < 2:
        raise ValueError("time and signal must match and hold two samples or more")
    if not time[0] <= start < time[-1]:
        raise ValueError(f"start {start:g} s lies outside the record")
    final = signal[-1] if final is None else final
    step = final - np.interp(start, time, signal)
    if step == 0:
        raise ValueError("the signal takes no step")

    after = time >= start
    outside = np.abs(signal[after] - final) > tolerance * abs(step)
    if not outside.any():
        return 0.0
    last = np.nonzero(outside)[0][-1]
    times, values = time[after], signal[after]
    if last + 1 >= times.size:
        raise ValueError("the signal has not settled by the end of the record")

    # Interpolate the band crossing after the last sample outside it
    edge = final + np.sign(values[last] - final) * tolerance * abs(step)
    v0, v1 = values[last], values[last + 1]
    fraction = (v0 - edge) / (v0 - v1) if v0 != v1 else 0.0
    return float(times[last] + fraction * (times[last + 1] - times[last]) - start)


def port_settling(record, start, tolerance=1e-3):
    """Settling of both ports from one start, and the slower of the two in us."""
    result = {}
    for port in "ab":
        time, output = record["time"], record[f"v(out{port})"]
        result[f"t_settle_{port}_us"] = settle_time(time, output, start, tolerance) * 1e6
        result[f"step_{port}_v"] = float(output[-1] - np.interp(start, time, output))
    result["t_settle_us"] = max(result["t_settle_a_us"], result["t_settle_b_us"])
    return result

"""Settling"""

import numpy as np
from scipy.optimize import least_squares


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


def slewed_step(time, start, initial, final, tau, slew):
    """A first-order step of time constant tau whose rate never exceeds slew, from start."""
    if tau <= 0 or slew <= 0:
        raise ValueError("the time constant and slew rate must be positive")
    time = np.asarray(time, float)
    step = final - initial
    direction = np.sign(step)
    tail = min(abs(step), slew * tau)
    slewing = (abs(step) - tail) / slew
    elapsed = np.clip(time - start, 0, None)
    return np.where(elapsed < slewing, initial + direction * slew * elapsed,
                    final - direction * tail * np.exp(-(elapsed - slewing) / tau))


def fit_slew_tau(time, signal, start, stop):
    """Time constant, slew rate and delay of a port's step, fitted by least squares.

    The fit runs the model's own slew-limited first-order step from start,
    delayed by a free amount, between the value at start and the value at stop,
    over a uniform grid of the record so that the simulator's fine steps at the
    edge carry no extra weight.
    """
    time, signal = np.asarray(time, float), np.asarray(signal, float)
    if time.size != signal.size or time.size < 10:
        raise ValueError("time and signal must match and hold ten samples or more")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(signal)) and np.all(np.diff(time) >= 0)):
        raise ValueError("the record must be finite and in time order")
    if not time[0] <= start < stop <= time[-1]:
        raise ValueError("the fit window lies outside the record")
    span = stop - start
    grid = np.linspace(start, stop, 4001)
    values = np.interp(grid, time, signal)
    initial, final = values[0], values[-1]
    step = final - initial
    if abs(step) < 1e-6:
        raise ValueError("the signal takes no step")

    # Refuse a step that still moves in the last fifth of the window
    if np.max(np.abs(values[grid > stop - span / 5] - final)) > 5e-3 * abs(step):
        raise ValueError("the step has not settled by the end of the window")

    # Start from the steepest slope and the decay of the last tenth of the step
    slew = np.max(np.abs(np.gradient(values, grid)))
    remaining = np.abs(final - values) / abs(step)
    decay = (remaining < 0.1) & (remaining > 1e-3)
    if np.count_nonzero(decay) < 3:
        raise ValueError("the step's decay holds too few samples for a start")
    slope = np.polyfit(grid[decay], np.log(remaining[decay]), 1)[0]
    tau = -1 / slope if slope < 0 else span / 10

    def error(parameters):
        delay, log_tau, log_slew = parameters
        return (slewed_step(grid, start + delay, initial, final, np.exp(log_tau), np.exp(log_slew)) - values) / abs(step)

    first = [0.0, np.log(tau), np.log(slew)]
    bounds = ([-0.1 * span, np.log(span * 1e-4), np.log(slew / 100)], [0.5 * span, np.log(span), np.log(slew * 100)])
    solution = least_squares(error, first, bounds=bounds)
    delay, log_tau, log_slew = solution.x
    return {"tau": float(np.exp(log_tau)), "slew": float(np.exp(log_slew)), "delay": float(delay),
            "worst_pct": float(np.max(np.abs(solution.fun)) * 100)}

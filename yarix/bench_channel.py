"""Figures of the whole-channel bench"""

import os
import sys
from pathlib import Path

import numpy as np
from scipy.integrate import cumulative_trapezoid

from . import lag, mismatch, records, tracking

SUPPLIES = ["vdda", "vddl", "vpixhi", "vpixlo", "vref"]
SUPPLY_NODES = {"vdda": "v(vdda)", "vddl": "v(vddl)", "vpixhi": "v(vpix_hi)", "vpixlo": "v(vpix_lo)", "vref": "v(vref)"}
TRIM_BITS = [f"v(trima{bit})" for bit in range(5, -1, -1)]
HALF_BIT = "v(trimah)"
CALIBRATION_SAMPLES = 8
TRACKED_READS = 6
READS = TRACKED_READS + 2


def port_steps(record, instants):
    """Each port's output step between pairs of sample instants."""
    time = record["time"]
    steps = []
    for pre, post in zip(instants[0::2], instants[1::2]):
        steps.append([records.value_at(time, record[name], post) - records.value_at(time, record[name], pre)
                      for name in ("v(outa)", "v(outb)")])
    return np.array(steps)


def charge_between(time, current, start, stop):
    """Charge a current carries between two instants."""
    charge = cumulative_trapezoid(current, time, initial=0)
    return float(np.interp(stop, time, charge) - np.interp(start, time, charge))


def figures(record, logic_high):
    time = record["time"]
    threshold = logic_high / 2
    samples = records.rising_edges(time, record["v(sample)"], threshold)
    cal_end = records.falling_edges(time, record["v(cal)"], threshold)
    if cal_end.size != 1:
        raise records.RecordError(f"calibration ended {cal_end.size} times, not once")
    cal_end = cal_end[0]

    calibration = samples[samples < cal_end]
    reads = samples[samples > cal_end]
    if calibration.size != CALIBRATION_SAMPLES:
        raise records.RecordError(f"{calibration.size} calibration samples, not {CALIBRATION_SAMPLES}")
    if reads.size < 2 * READS:
        raise records.RecordError(f"{reads.size // 2} complete reads, not {READS}")
    reads = reads[:2 * READS]

    # Calibration steps, each with the no-step drift removed
    cal = port_steps(record, calibration)
    step_mid = cal[0] - cal[1]
    step_final = cal[2] - cal[3]
    result = {
        "step_a_mid_mv": step_mid[0] * 1e3,
        "step_b_mid_mv": step_mid[1] * 1e3,
        "step_a_final_mv": step_final[0] * 1e3,
        "step_b_final_mv": step_final[1] * 1e3,
        "mismatch_before_signed_pct": mismatch.gain_mismatch_pct(*step_mid),
        "mismatch_after_signed_pct": mismatch.gain_mismatch_pct(*step_final),
    }
    result["mismatch_before_pct"] = abs(result["mismatch_before_signed_pct"])
    result["mismatch_after_pct"] = abs(result["mismatch_after_signed_pct"])

    # Trim code, its half step and clip at the end of the run
    bits = [record[name][-1] > threshold for name in TRIM_BITS]
    result["trim_code"] = int(sum(bit << (5 - index) for index, bit in enumerate(bits)))
    result["trim_half"] = int(record[HALF_BIT][-1] > threshold)
    result["trim_half_steps"] = 2 * result["trim_code"] + result["trim_half"]
    result["clip"] = int(record["v(clip)"][-1] > threshold)

    # Reads: light charge before each read against the differential output step
    steps = port_steps(record, reads)
    starts = np.concatenate([[cal_end], reads[1::2][:-1]])
    charge = np.array([[charge_between(time, record[f"i(vlight{port})"], start, pre) for port in "ab"]
                       for start, pre in zip(starts, reads[0::2])])

    # Lag from the full-scale read on port A into the dark read after it
    # lag_pct is the dark read's differential step in % of the full-scale read's,
    # with port B, dark in both reads, as the reference for the dark level.
    full_charge, dark_charge = charge[TRACKED_READS], charge[TRACKED_READS + 1]
    if full_charge[0] <= 0 or max(abs(full_charge[1]), *np.abs(dark_charge)) > 0.01 * full_charge[0]:
        raise records.RecordError("the lag reads are not full scale on port A followed by dark")
    result["lag_pct"] = lag.lag_pct(steps[TRACKED_READS], steps[TRACKED_READS + 1])
    steps, charge = steps[:TRACKED_READS], charge[:TRACKED_READS]
    difference = steps[:, 0] - steps[:, 1]
    charge_difference = charge[:, 0] - charge[:, 1]
    result["track_err_pct"] = tracking.track_error_pct(charge_difference, difference)
    result["full_scale_diff_v"] = float(np.max(np.abs(difference)))
    for index, (dq, dv) in enumerate(zip(charge_difference, difference)):
        result[f"read{index}_dq_fc"] = dq * 1e15
        result[f"read{index}_dout_mv"] = dv * 1e3

    # Power over the reads, every supply of the pair
    window = time >= cal_end
    power = sum(-record[SUPPLY_NODES[name]] * record[f"i({name})"] for name in SUPPLIES)
    span = time[window][-1] - time[window][0]
    result["p_pair_uw"] = float(np.trapezoid(power[window], time[window]) / span * 1e6)
    return result


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    logic_high = float(os.environ.get("SIGNOFF_VDDL", "1.8"))
    needed = ["v(outa)", "v(outb)", "v(sample)", "v(cal)", "v(clip)", *TRIM_BITS, HALF_BIT,
              *(f"i({name})" for name in SUPPLIES), *SUPPLY_NODES.values(), "i(vlighta)", "i(vlightb)"]
    print(f"channel: reading {folder / 'channel.dat'}", file=sys.stderr)
    record = records.read_wrdata(folder / "channel.dat", needed=needed)
    for name, value in figures(record, logic_high).items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()

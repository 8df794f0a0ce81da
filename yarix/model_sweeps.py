"""Long runs of the channel model, outside CI"""

import argparse
import math
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np
from scipy.signal import welch

from . import linearity, model_decks, model_record, model_runs
from .bench_model import RIPPLE_AMPLITUDE, RIPPLE_GAIN_ERROR
from .bench_noise import CDS_INTERVAL as HOLD_INTERVAL

READ_PERIOD = 5e-6
WORKERS = 4

# 99 kHz stands for 100 kHz. At exactly half the read rate every read sees the
# ripple at the same two phases, so no sine fit can tell its amplitude.
RIPPLE_FREQUENCIES = (100, 200, 500, 1e3, 2e3, 5e3, 1e4, 2e4, 5e4, 9.9e4)

SPECTRUM_READS = 16384
SPECTRUM_SEEDS = (1, 2)
SPECTRUM_SEGMENT = 2048
BAND_BINS = 8

CODE_CHARGES = np.linspace(0, 1.1, 9)


def say(text):
    print(f"model sweeps: {text}", file=sys.stderr, flush=True)


def write_table(path, header, rows):
    lines = ["# " + " ".join(header)] + [" ".join(f"{value:.6g}" for value in row) for row in rows]
    Path(path).write_text("\n".join(lines) + "\n")


def variant(folder, name, values, changes, comment):
    path = folder / f"parameters_{name}.txt"
    model_runs.write_parameters(path, values | changes, [comment])
    return path


def codes(values, compiled, folder):
    """Trim search onto every code of the bank, then a charge sweep at the code it found.

    Port A's gain is set so that its calibration step matches port B's exactly
    at the target code. The search runs with the noise on, and the sweep with
    it off.
    """
    charge = model_decks.full_scale_charge()
    match = values["gain_b"] * values["vpix_reset_b"] / values["vpix_reset_a"]

    def one(target):
        gain_a = match / (1 + values["trim_step_a"] * (target - model_decks.MID_CODE))
        path = variant(folder, f"code{target}", values, {"gain_a": gain_a}, f"port A matched at code {target}")
        reads = model_runs.run(compiled, f"code{target}", path, len(CODE_CHARGES), target + 1,
                               charges=[(level * charge, 0.0) for level in CODE_CHARGES], quiet_after_trim=True)["read"]
        found, half = int(reads["code"][0]), int(reads["half"][0])
        gain_now, _ = model_runs.port_gains(values | {"gain_a": gain_a}, found, half)
        loaded = found + half * values["half_step_a"] / values["trim_step_a"]
        after = (gain_now * values["vpix_reset_a"]) / (values["gain_b"] * values["vpix_reset_b"]) - 1
        step_a, step_b = model_record.steps(reads)
        output = step_a - step_b
        slope, _ = linearity.fit_line(CODE_CHARGES, output)
        return [target, loaded, int(reads["clip"][0]), after * 100, slope * 1e3, linearity.inl_pct(CODE_CHARGES, output)]

    with ThreadPoolExecutor(WORKERS) as pool:
        table = list(pool.map(one, range(64)))
    write_table(folder / "codes.txt", ["target", "code", "clip", "mismatch_after_pct", "full_scale_mv", "inl_pct"], table)
    table = np.array(table)
    inside = (table[:, 0] > 0) & (table[:, 0] < 63)
    return {
        "code_error_worst": float(np.max(np.abs(table[inside, 1] - table[inside, 0]))),
        "mismatch_after_worst_pct": float(np.max(np.abs(table[inside, 3]))),
        "clip_inside": int(np.sum(table[inside, 2])),
        "clip_at_ends": int(table[0, 2] + table[-1, 2]),
        "inl_worst_pct": float(np.max(table[:, 5])),
        "full_scale_code0_mv": float(table[0, 4]),
        "full_scale_code63_mv": float(table[-1, 4]),
    }


def read_covariance(values, lags):
    """Covariance at FD of the differential read series at lags in s, from the fitted Lorentzians.

    Each read holds each port's hold noise between the autozero release and the
    signal sample, D apart, plus its release noise, so a lag t gives
    sum sigma^2 (2 r(t) - r(t + D) - r(|t - D|)) with r(t) = exp(-|t| / tau),
    and the release adds to lag 0 alone.
    """
    lags = np.asarray(lags, float)
    covariance = np.zeros(lags.size)
    for port in "ab":
        index = 0
        while f"lorentz_rms_{port}_{index}" in values:
            rms, tau = values[f"lorentz_rms_{port}_{index}"], values[f"lorentz_tau_{port}_{index}"]
            covariance += rms ** 2 * (2 * np.exp(-lags / tau) - np.exp(-(lags + HOLD_INTERVAL) / tau)
                                      - np.exp(-np.abs(lags - HOLD_INTERVAL) / tau))
            index += 1
        covariance[lags == 0] += values[f"release_{port}"] ** 2
    return covariance


def read_spectrum(values, frequency, reads=4096):
    """One-sided density at FD of the differential read series, from its covariance."""
    covariance = read_covariance(values, np.arange(reads) * READ_PERIOD)
    cosines = np.cos(2 * np.pi * np.outer(frequency, np.arange(1, reads) * READ_PERIOD))
    return 2 * READ_PERIOD * (covariance[0] + 2 * cosines @ covariance[1:])


def spectrum(values, compiled, folder):
    """Read-to-read noise spectrum of the model against the one its Lorentzians give."""
    def one(seed):
        reads = model_runs.run(compiled, f"spectrum{seed}", folder / "parameters.txt", SPECTRUM_READS, seed,
                               minutes=30)["read"]
        gain_a, gain_b = model_runs.port_gains(values, int(reads["code"][0]), int(reads["half"][0]))
        return (reads["post_a"] - reads["post_b"]) / ((gain_a + gain_b) / 2)

    model_runs.write_parameters(folder / "parameters.txt", values, ["noise on"])
    with ThreadPoolExecutor(len(SPECTRUM_SEEDS)) as pool:
        series = list(pool.map(one, SPECTRUM_SEEDS))
    densities = []
    for outputs in series:
        frequency, density = welch(outputs - np.mean(outputs), fs=1 / READ_PERIOD, nperseg=SPECTRUM_SEGMENT)
        densities.append(density)
    averages = len(series) * (2 * SPECTRUM_READS // SPECTRUM_SEGMENT - 1)

    # Leave out the zero and Nyquist bins, which Welch's estimate treats apart
    measured = np.mean(densities, axis=0)[1:-1]
    frequency = frequency[1:-1]
    expected = read_spectrum(values, frequency)

    # Compare in bands of at least a third of an octave and eight bins
    table, start = [], 0
    while start < frequency.size:
        stop = max(start + BAND_BINS, np.searchsorted(frequency, frequency[start] * 2 ** (1 / 3)))
        if frequency.size - stop < BAND_BINS:
            stop = frequency.size
        band = slice(start, stop)
        error = 10 * np.log10(np.mean(measured[band]) / np.mean(expected[band]))
        spread = 10 * np.log10(1 + 1 / np.sqrt((stop - start) * averages))
        table.append([np.sqrt(frequency[start] * frequency[stop - 1]), np.mean(measured[band]),
                      np.mean(expected[band]), error, error / spread])
        start = stop
    write_table(folder / "spectrum.txt", ["frequency_hz", "measured_v2_per_hz", "expected_v2_per_hz", "error_db",
                                          "error_sigmas"], table)
    table = np.array(table)
    return {
        "reads": SPECTRUM_READS * len(SPECTRUM_SEEDS),
        "bands": len(table),
        "worst_band_db": float(np.max(np.abs(table[:, 3]))),
        "worst_band_sigmas": float(np.max(np.abs(table[:, 4]))),
        "noise_fd_uv": float(np.mean([np.std(outputs) for outputs in series]) * 1e6),
        "expected_noise_fd_uv": math.sqrt(read_covariance(values, [0.0])[0]) * 1e6,
        "low_hz": float(frequency[0]),
        "high_hz": float(frequency[-1]),
    }


def ripple(values, compiled, folder):
    """Ripple on VPIXEL left at the differential output after trim, over frequency."""
    high = values | {"gain_a": values["gain_a"] * (1 + RIPPLE_GAIN_ERROR)}
    rippled = variant(folder, "ripple", high, {}, f"port A's gain {RIPPLE_GAIN_ERROR:.0%} high")

    def one(frequency):
        count = max(1000, math.ceil(2 / (frequency * READ_PERIOD)))
        reads = model_runs.run(compiled, f"ripple{frequency:g}", rippled, count, 2,
                               ripple=(RIPPLE_AMPLITUDE, frequency), quiet_after_trim=True)["read"]
        code = int(reads["code"][0])
        gain_a, gain_b = model_runs.port_gains(high, code, int(reads["half"][0]))
        time = reads["time_us"] * 1e-6
        left = model_record.sine_amplitude(time, reads["post_a"] - reads["post_b"], frequency) / ((gain_a + gain_b) / 2)
        port = model_record.sine_amplitude(time, reads["post_a"], frequency) / gain_a
        return [frequency, code, left * 1e6, model_record.dynamic_range_db(RIPPLE_AMPLITUDE, left),
                model_record.dynamic_range_db(RIPPLE_AMPLITUDE, port)]

    with ThreadPoolExecutor(WORKERS) as pool:
        table = list(pool.map(one, RIPPLE_FREQUENCIES))
    write_table(folder / "ripple.txt", ["frequency_hz", "code", "residual_fd_uv", "rejection_db", "port_a_rejection_db"], table)
    table = np.array(table)
    return {"worst_rejection_db": float(np.min(table[:, 3])), "worst_at_hz": float(table[np.argmin(table[:, 3]), 0]),
            "rejection_1khz_db": float(table[table[:, 0] == 1e3, 3][0]), "amplitude_mv": RIPPLE_AMPLITUDE * 1e3}


SWEEPS = {"codes": codes, "spectrum": spectrum, "ripple": ripple}


def main():
    parser = argparse.ArgumentParser(description="Long runs of the channel model")
    parser.add_argument("sweep", choices=sorted(SWEEPS))
    parser.add_argument("parameters", type=Path)
    parser.add_argument("folder", type=Path)
    arguments = parser.parse_args()
    folder = arguments.folder.resolve()
    folder.mkdir(parents=True, exist_ok=True)
    values = model_runs.read_parameters(arguments.parameters)
    say(f"{arguments.sweep} with {arguments.parameters} in {folder}")
    compiled = model_runs.compile_model(folder)
    result = SWEEPS[arguments.sweep](values, compiled, folder)
    lines = [f"{name} = {value:.6g}" for name, value in result.items()]
    (folder / "summary.txt").write_text("\n".join(lines) + "\n")
    print("\n".join(lines))


if __name__ == "__main__":
    try:
        main()
    except (model_runs.ModelError, ValueError) as error:
        say(f"failed: {error}")
        sys.exit(1)

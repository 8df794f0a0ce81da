"""Figures of the model bench"""

import os
import re
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from . import bench_noise, lorentzian, model_decks, model_record, model_runs, netlist, noise, records, settling

SIMULATORS = 2
DECK_MINUTES = 10
CODES = (0, 32, 63)
QUARTER = 0.25

# Noise fit band: above the weakly held autozero switch's own corner and below
# the decade where the output's roll-off steepens past first order
FIT_LOW = 10.0
FIT_HIGH = 1e8

# Model runs
READS_NOISE = 1024
READS_RIPPLE = 1000
RIPPLE_AMPLITUDE = 0.01
RIPPLE_HZ = 1e3
RIPPLE_GAIN_ERROR = 0.01
SWING = 0.8
SEED_NOISE = 1
SEED_RIPPLE = 2

SIMULATION_ERROR = re.compile(
    r"^\s*(Error|ERROR|Fatal|FATAL)\b|^\s*error:|simulation\(s\) aborted|Timestep too small|no such command|"
    r"is not a valid .* line, ignored|^Undefined parameter|Unable to open|Too (few|many) parameters for subcircuit|"
    r"failed!|no such vector|no such variable", re.M)


class BenchError(RuntimeError):
    """A block run that failed, or a measure that is missing."""


def progress(text):
    print(f"model: {text}", file=sys.stderr, flush=True)


def simulate(folder, name, text):
    """Run one deck in ngspice in the run folder and return its log."""
    deck, log = folder / f"{name}.sp", folder / f"{name}.log"
    deck.write_text(text)
    started = time.monotonic()
    try:
        with open(log, "w") as stream:
            done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=stream,
                                  stderr=subprocess.STDOUT, timeout=DECK_MINUTES * 60)
    except subprocess.TimeoutExpired:
        raise BenchError(f"ngspice had not finished {deck.name} after {DECK_MINUTES} minutes") from None
    output = log.read_text(errors="replace")
    failure = SIMULATION_ERROR.search(output)
    if done.returncode != 0 or failure:
        reason = failure[0].strip() if failure else f"exit code {done.returncode}"
        raise BenchError(f"ngspice failed on {deck.name} ({reason}), see {log}")
    progress(f"{name} ran in {time.monotonic() - started:.1f} s")
    return output


def logged(text, name):
    try:
        return bench_noise.logged(text, name)
    except records.RecordError as error:
        raise BenchError(str(error)) from None


def rows(folder, name, tag, columns, count):
    """Rows that a deck echoed into its log as 'TAG values', exactly count of them."""
    try:
        found = records.read_points(folder / f"{name}.log", tag, columns)
    except records.RecordError as error:
        raise BenchError(str(error)) from None
    if len(found) != count:
        raise BenchError(f"{name}.log holds {len(found)} '{tag}' rows where {count} were due")
    return found


# Pixel: FD swing and the follower's chord against charge
def pixel_figures(folder, charge):
    points = rows(folder, "pixel", "point", 9, len(model_decks.PIXEL_CHARGES))
    if not np.allclose(points[:, 0], model_decks.PIXEL_CHARGES):
        raise BenchError("the pixel sweep ran other charges than it was given")
    dark, full = points[0], points[-1]
    result = {}
    for port, fd, column in (("a", 1, 5), ("b", 3, 7)):
        fd_dark, fd_full = dark[fd] - dark[fd + 1], full[fd] - full[fd + 1]
        column_dark, column_full = dark[column] - dark[column + 1], full[column] - full[column + 1]
        swing = fd_full - fd_dark
        if swing <= 0:
            raise BenchError(f"FD of port {port} does not fall with charge")
        result[f"c_fd_{port}"] = charge / swing
        result[f"follower_{port}"] = (column_full - column_dark) / swing
        result[f"fd_dark_{port}"] = fd_dark
        result[f"column_dark_{port}"] = dark[column]
        result[f"column_full_{port}"] = column_full
    return result


# Core: CDS gain at each code, offsets and the trim step
def core_figures(folder):
    gains, result = {}, {}
    for code in CODES:
        (point,) = rows(folder, f"core_code{code}", "point", 13, 1)
        out_a, out_b = point[2] - point[1], point[4] - point[3]
        column_a, column_b = point[5] - point[6], point[7] - point[8]
        if min(column_a, column_b) <= 0:
            raise BenchError(f"the column step at code {code} does not fall")
        gains[code] = out_a / column_a
        if code == model_decks.MID_CODE:
            result["cds_a"], result["cds_b"] = gains[code], out_b / column_b
            result["offset_a"], result["offset_b"] = point[1] - 0.8, point[3] - 0.8
    slope = np.polyfit(CODES, [gains[code] for code in CODES], 1)[0]
    result["trim_step"] = slope / gains[model_decks.MID_CODE]
    return result


# VPIXEL: transfer with RST high and in hold, FD-referred through each port's gain
def vpixel_figures(folder, gains):
    points = rows(folder, "vpixel", "point", 6, 4)
    result = {}
    for hold, name in ((0, "vpix_reset"), (1, "vpix_hold")):
        quiet = points[(points[:, 0] == hold) & (points[:, 1] == 0)]
        stepped = points[(points[:, 0] == hold) & (points[:, 1] != 0)]
        if len(quiet) != 1 or len(stepped) != 1:
            raise BenchError("the VPIXEL runs are not one with and one without a step in each mode")
        quiet, stepped = quiet[0], stepped[0]
        size = stepped[1]
        for port, pre, post in (("a", 2, 3), ("b", 4, 5)):
            moved = (stepped[post] - stepped[pre]) - (quiet[post] - quiet[pre])
            result[f"{name}_{port}"] = -moved / (gains[port] * size)
    return result


# Comparator: coupling, input capacitance and the StrongARM's integration window
def integration_window(record):
    """Integration time of the StrongARM at its one comparison.

    Integration runs from the moment the mean of the two integrating nodes falls
    back through VDDA after the clock edge's feedthrough, to the moment it has
    fallen by the threshold of the latch NMOS, whose source it is.
    """
    time, vdda = record["time"], record["v(vdda)"]
    mean = (record["v(xcmp.integm)"] + record["v(xcmp.integp)"]) / 2
    clock = records.rising_edges(time, record["v(cmpclk)"], vdda[0] / 2)
    if clock.size != 1:
        raise BenchError(f"{clock.size} comparator clock edges, not one")
    after = time >= clock[0] - 5e-9
    time, vdda, mean, threshold = time[after], vdda[after], mean[after], record["latch_vth"][after]
    falling = records.falling_edges(time, mean - vdda, 0.0)
    if falling.size == 0:
        raise BenchError("the integrating nodes never fall")
    latched = records.rising_edges(time, (vdda - mean) - threshold, 0.0)
    latched = latched[latched > falling[0]]
    if latched.size == 0:
        raise BenchError("the latch never turns on")
    start, stop = falling[0], latched[0]
    window = (time >= start) & (time <= stop)
    return {"t_int": stop - start, "tail": float(np.mean(record["v(xcmp.tail)"][after][window])),
            "integrating": float(np.mean(mean[window])), "input": float(np.mean(record["v(cmpp)"][after][window]))}


def calibration_figures(folder, text, window, gains):
    (step,) = rows(folder, "calibration", "step", 8, 1)
    out_a, out_b = step[1] - step[0], step[3] - step[2]
    result = {"cmp_coupling": float(np.mean([(step[5] - step[4]) / out_a, (step[7] - step[6]) / out_b]))}
    for port, moved in (("a", out_a), ("b", out_b)):
        result[f"vpix_cal_{port}"] = moved / (gains[port] * 0.4)
    for side in "pn":
        result[f"c_cmp_{side}"] = logged(text, f"admittance_{side}_s") / (2 * np.pi * 1e6)
    return result | window


def input_device(path):
    """The comparator's input device line, renamed for the noise deck.

    The drawn comparator splits XMinp into halves (XMinp1, XMinp2), which are
    joined here into one device of their total width and junctions.
    """
    circuits = netlist.subcircuits(Path(path).read_text(errors="replace"))
    if "cmp_sa" not in circuits:
        raise BenchError("the netlist has no cmp_sa")
    halves = [fields for fields in circuits["cmp_sa"][1] if re.fullmatch(r"xminp\d*", fields[0].lower())]
    if not halves:
        raise BenchError("cmp_sa has no input device XMinp")
    sizes = [dict(field.lower().split("=", 1) for field in fields[6:] if "=" in field) for fields in halves]
    if len({fields[5].lower() for fields in halves}) > 1 or len({size.get("l") for size in sizes}) > 1:
        raise BenchError("the halves of XMinp differ in model or length")
    try:
        joined = {key: sum(float(size[key]) for size in sizes)
                  for key in ("w", "ad", "as", "pd", "ps") if all(key in size for size in sizes)}
    except ValueError as error:
        raise BenchError(f"XMinp has a size that is not a plain number: {error}") from None
    if "w" not in joined:
        raise BenchError("XMinp has no w")
    parameters = [f"{key}={joined[key]:g}" if key in joined else f"{key}={value}" for key, value in sizes[0].items()]
    return " ".join(["Xpair", "d", "g", "s", "0", halves[0][5], *parameters])


def strongarm_noise(folder, text, window):
    """Input-referred noise of one comparison from the input pair's thermal noise.

    The pair integrates its drain current noise on the two integrating nodes
    for the window, so one device's input-referred density S, white over the
    integrator's bandwidth 1 / (2 T), gives a differential sigma of sqrt(S / T).
    """
    spectrum = records.read_wrdata(folder / "pair_noise.dat", needed=["frequency", "inoise_spectrum"])
    bandwidth = 1 / (2 * window["t_int"])
    density = float(np.interp(np.log(bandwidth), np.log(spectrum["frequency"]), spectrum["inoise_spectrum"]))
    return {"pair_gm": logged(text, "pair_gm"), "sigma_sa": density / np.sqrt(window["t_int"])}


# Noise: the hold density per port at FD, fitted with Lorentzians
def noise_figures(folder, temperature):
    text = (folder / "noise.log").read_text(errors="replace")
    estimate, _, _ = bench_noise.figures(folder, temperature, log_name="noise.log")
    gain = (logged(text, "gain_fd_a") + logged(text, "gain_fd_b")) / 2
    record = records.read_wrdata(folder / "noise_hold.dat", needed=["frequency"], finite=False)
    kept, _, _ = bench_noise.hold_devices(record, bench_noise.core_roles(folder))
    frequency = record["frequency"]
    port = sum(density ** 2 for density in kept.values()) / gain ** 2 / 2
    band = (frequency >= FIT_LOW) & (frequency <= FIT_HIGH)
    frequency, port = frequency[band], port[band]

    # One Lorentzian a decade below the band edge, and the wideband one at it
    edge = float(frequency[np.argmax(frequency * port)])
    corners = np.append(10.0 ** np.arange(np.log10(FIT_LOW), np.log10(edge)), edge)
    rms, tau = lorentzian.fit(frequency, port, corners)
    if rms.size > 16:
        raise BenchError(f"the fit kept {rms.size} Lorentzians, and the model holds 16")
    return {"estimate": estimate, "rms": rms, "tau": tau, "edge": edge, "frequency": frequency, "density": port,
            "fit_worst_db": lorentzian.worst_db(frequency, port, rms, tau)}


def parameters_from(pixel, core, vpixel, calibration, comparator, fitted, temperature):
    values = {"vref": 0.8, "vpix_step": 0.4}
    values |= {f"c_fd_{port}": pixel[f"c_fd_{port}"] for port in "ab"}
    values |= {f"gain_{port}": pixel[f"follower_{port}"] * core[f"cds_{port}"] for port in "ab"}

    # Port B's bank is tied to mid code, so it takes port A's measured step
    values["trim_step_a"] = values["trim_step_b"] = core["trim_step"]
    values |= {f"offset_{port}": core[f"offset_{port}"] for port in "ab"}
    values |= {f"{name}_{port}": vpixel[f"{name}_{port}"] for name in ("vpix_reset", "vpix_hold") for port in "ab"}
    values |= {f"{name}_{port}": core[f"{name}_{port}"] for name in ("tau", "slew") for port in "ab"}
    values |= {f"release_{port}": fitted["estimate"][f"az_release_{port}_uv"] * 1e-6 for port in "ab"}
    for index, (rms, tau) in enumerate(zip(fitted["rms"], fitted["tau"])):
        for port in "ab":
            values[f"lorentz_rms_{port}_{index}"] = rms
            values[f"lorentz_tau_{port}_{index}"] = tau

    # Comparator noise: kT/C of both inputs at the CRST release and the StrongARM's own
    values["cmp_coupling"] = calibration["cmp_coupling"]
    values["cmp_offset"] = 0.0
    ktc = sum(noise.sampled_ktc(calibration[f"c_cmp_{side}"], temperature) ** 2 for side in "pn")
    values["cmp_noise"] = float(np.sqrt(ktc + comparator["sigma_sa"] ** 2))
    values["noise_on"] = 1.0
    return values


def main():
    started = time.monotonic()
    folder = Path(os.environ.get("SIGNOFF_DIR", ".")).resolve()
    header, circuit = os.environ.get("SIGNOFF_HEADER"), os.environ.get("SIGNOFF_NETLIST")
    if not header or not circuit:
        raise BenchError("SIGNOFF_HEADER and SIGNOFF_NETLIST must name the header and the netlist")
    corner = os.environ.get("SIGNOFF_CORNER", "tt")
    temperature = float(os.environ.get("SIGNOFF_TEMP", "27"))
    charge = model_decks.full_scale_charge()
    progress(f"block runs at {corner} in {folder}")

    with ThreadPoolExecutor(SIMULATORS) as pool:
        def submit(name, text):
            return pool.submit(simulate, folder, name, text)

        pixel_run = submit("pixel", model_decks.pixel(header, circuit))
        calibration_run = submit("calibration", model_decks.calibration(header, circuit, "calibration.dat"))
        noise_run = submit("noise", model_decks.noise(header, circuit))
        vpixel_run = submit("vpixel", model_decks.vpixel(header, circuit))

        # Core runs from the pixel's own column levels
        pixel_run.result()
        pixel = pixel_figures(folder, charge)
        dark = (pixel["column_dark_a"] + pixel["column_dark_b"]) / 2
        full = (pixel["column_full_a"] + pixel["column_full_b"]) / 2
        step_runs = {code: submit(f"core_code{code}", model_decks.core_step(header, circuit, code, dark, QUARTER * full))
                     for code in CODES}
        settle_run = submit("settle", model_decks.core_step(header, circuit, model_decks.MID_CODE, dark, full, "settle.dat"))

        # StrongARM input device at its bias while it integrates
        calibration_text = calibration_run.result()
        calibration_record = records.read_wrdata(folder / "calibration.dat",
                                                 needed=["v(cmpclk)", "v(xcmp.integm)", "v(xcmp.integp)", "v(xcmp.tail)",
                                                         "v(cmpp)", "v(vdda)", "latch_vth"])
        window = integration_window(calibration_record)
        pair_run = submit("comparator", model_decks.comparator_pair(
            header, circuit, input_device(circuit), window["input"], window["tail"], window["integrating"]))

        for run in [*step_runs.values(), settle_run, vpixel_run, noise_run]:
            run.result()
        pair_text = pair_run.result()

    core = core_figures(folder)

    # Settling of each port after the full-scale column step
    record = records.read_wrdata(folder / "settle.dat", needed=["v(outa)", "v(outb)", "v(coldrv)"])
    drive = record["v(coldrv)"]
    edges = records.falling_edges(record["time"], drive, (drive.max() + drive.min()) / 2)
    if edges.size != 1:
        raise BenchError(f"{edges.size} column steps in the settling run, not one")
    for port in "ab":
        fit = settling.fit_slew_tau(record["time"], record[f"v(out{port})"], edges[0], model_decks.READ_POST)
        core[f"tau_{port}"], core[f"slew_{port}"], core[f"settle_fit_{port}_pct"] = fit["tau"], fit["slew"], fit["worst_pct"]

    gains = {port: pixel[f"follower_{port}"] * core[f"cds_{port}"] for port in "ab"}
    vpixel = vpixel_figures(folder, gains)
    calibration = calibration_figures(folder, calibration_text, window, gains)
    comparator = strongarm_noise(folder, pair_text, window)
    fitted = noise_figures(folder, temperature)
    values = parameters_from(pixel, core, vpixel, calibration, comparator, fitted, temperature)
    progress(f"block runs done after {time.monotonic() - started:.0f} s")

    # Parameter files of the model runs
    comments = [f"Channel model parameters at {corner}",
                "From the model bench's ngspice block runs at this corner, extracted core"]
    parameters = folder / "parameters.txt"
    model_runs.write_parameters(parameters, values, comments)
    quiet = folder / "parameters_quiet.txt"
    model_runs.write_parameters(quiet, values | {"noise_on": 0.0}, comments + ["Noise off"])
    ripple_values = values | {"gain_a": values["gain_a"] * (1 + RIPPLE_GAIN_ERROR)}
    rippled = folder / "parameters_ripple.txt"
    model_runs.write_parameters(rippled, ripple_values,
                                comments + [f"Port A's gain {RIPPLE_GAIN_ERROR:.0%} high, for the trim search"])
    compiled = model_runs.compile_model(folder)
    progress("model compiled")

    # Full scale on each port in turn, noise off
    full_scale = model_runs.run(compiled, "model_full_scale", quiet, 4, SEED_NOISE,
                                charges=[(charge, 0.0), (0.0, 0.0), (0.0, charge), (0.0, 0.0)])
    reads = full_scale["read"]
    code = int(reads["code"][0])
    step_a, step_b = model_record.steps(reads)
    model_full = step_a[0] - step_b[0]
    progress(f"model trim code {code}, full-scale read {model_full * 1e3:.2f} mV")

    with ThreadPoolExecutor(3) as pool:
        transistor_run = pool.submit(simulate, folder, "read", model_decks.read(header, circuit, code, 1.0, 0.0))
        noise_reads = pool.submit(model_runs.run, compiled, "model_noise", parameters, READS_NOISE, SEED_NOISE)
        ripple_reads = pool.submit(model_runs.run, compiled, "model_ripple", rippled, READS_RIPPLE, SEED_RIPPLE,
                                   ripple=(RIPPLE_AMPLITUDE, RIPPLE_HZ), quiet_after_trim=True)
        transistor_run.result()
        (point,) = rows(folder, "read", "point", 8, 1)
        noisy, rippling = noise_reads.result()["read"], ripple_reads.result()["read"]

    # Full-scale agreement with the transistor read
    transistor_full = (point[1] - point[0]) - (point[3] - point[2])

    # Dynamic range over the dark reads, from the autozero level and from the pre sample
    noise_code = int(noisy["code"][0])
    gain_a, gain_b = model_runs.port_gains(values, noise_code)
    noise_fd = model_record.noise_at_fd(noisy["post_a"] - noisy["post_b"], gain_a, gain_b)
    step_a, step_b = model_record.steps(noisy)
    noise_two_sample = model_record.noise_at_fd(step_a - step_b, gain_a, gain_b)

    # Ripple left after trim, noise off once the search is done
    ripple_code = int(rippling["code"][0])
    ripple_gains = model_runs.port_gains(ripple_values, ripple_code)
    residual = model_record.sine_amplitude(rippling["time_us"] * 1e-6, rippling["post_a"] - rippling["post_b"], RIPPLE_HZ)
    residual_fd = residual / np.mean(ripple_gains)

    figures = {
        "dr_db": model_record.dynamic_range_db(SWING, noise_fd),
        "fs_error_pct": model_record.fs_error_pct(model_full, transistor_full),
        "ripple_rej_db": model_record.dynamic_range_db(RIPPLE_AMPLITUDE, residual_fd),
        "noise_fd_uv": noise_fd * 1e6,
        "noise_two_sample_uv": noise_two_sample * 1e6,
        "noise_estimate_uv": fitted["estimate"]["vn_in_diff_uv"],
        "noise_reads": noisy["index"].size,
        "fs_model_mv": model_full * 1e3,
        "fs_transistor_mv": transistor_full * 1e3,
        "fs_error_signed_pct": (model_full - transistor_full) / transistor_full * 100,
        "trim_code": code,
        "noise_trim_code": noise_code,
        "ripple_trim_code": ripple_code,
        "ripple_residual_fd_uv": residual_fd * 1e6,
        "ripple_amplitude_mv": RIPPLE_AMPLITUDE * 1e3,
        "ripple_gain_error_pct": RIPPLE_GAIN_ERROR * 100,
        "gain_a": values["gain_a"],
        "gain_b": values["gain_b"],
        "follower_a": pixel["follower_a"],
        "cds_a": core["cds_a"],
        "cds_b": core["cds_b"],
        "trim_step_pct": values["trim_step_a"] * 100,
        "c_fd_a_ff": values["c_fd_a"] * 1e15,
        "c_fd_b_ff": values["c_fd_b"] * 1e15,
        "fd_dark_mv": pixel["fd_dark_a"] * 1e3,
        "offset_a_mv": values["offset_a"] * 1e3,
        "offset_b_mv": values["offset_b"] * 1e3,
        "tau_a_ns": values["tau_a"] * 1e9,
        "tau_b_ns": values["tau_b"] * 1e9,
        "slew_a_v_per_us": values["slew_a"] * 1e-6,
        "slew_b_v_per_us": values["slew_b"] * 1e-6,
        "settle_fit_worst_pct": max(core["settle_fit_a_pct"], core["settle_fit_b_pct"]),
        "vpix_reset_a": values["vpix_reset_a"],
        "vpix_calibration_a": calibration["vpix_cal_a"],
        "vpix_hold_a": values["vpix_hold_a"],
        "vpix_hold_b": values["vpix_hold_b"],
        "release_a_uv": values["release_a"] * 1e6,
        "release_b_uv": values["release_b"] * 1e6,
        "lorentzians": fitted["rms"].size,
        "fit_worst_db": fitted["fit_worst_db"],
        "fit_band_low_hz": FIT_LOW,
        "fit_band_high_hz": FIT_HIGH,
        "fit_band_edge_hz": fitted["edge"],
        "cmp_coupling": values["cmp_coupling"],
        "c_cmp_ff": calibration["c_cmp_p"] * 1e15,
        "t_int_ns": window["t_int"] * 1e9,
        "pair_gm_us": comparator["pair_gm"] * 1e6,
        "strongarm_uv": comparator["sigma_sa"] * 1e6,
        "cmp_noise_uv": values["cmp_noise"] * 1e6,
    }
    progress("from the model: dr_db, ripple_rej_db, noise_*, fs_model_mv, trim codes, ripple_residual_fd_uv")
    progress("from ngspice, extracted core with schematic pixels, loads, bias and comparator: "
             "fs_transistor_mv, noise_estimate_uv and every model parameter")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    progress(f"done after {time.monotonic() - started:.0f} s")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, model_runs.ModelError, records.RecordError, netlist.NetlistError, ValueError) as error:
        progress(f"failed: {error}")
        sys.exit(1)

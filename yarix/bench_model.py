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

# Name of the core run at mid code with port A's half step on
HALF_RUN = "32h"
QUARTER = 0.25
HALF = 0.5

# FD tail fit after TX falls, clear of the gate's own edge
TAIL_SKIP = 20e-9
TAIL_WINDOW = 400e-9

# Early sample of the agreement check, about three time constants after TX falls
EARLY_GRID = 10e-9
AGREEMENT_LIMIT_PCT = 1.0

# Mismatch seeds of the hold transfer runs
# The kit's mismatch moves thresholds and mobility but no overlap or junction
# capacitance, which set most of the hold transfer, so a stated difference is
# run beside the measured one.
HOLD_SEEDS = (1, 2, 3, 4, 5, 6)
STATED_DIFFERENCE = 0.01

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


# Pixel: FD swing against charge up to half scale, and the follower's chord there
# The full-scale point is left out of the fit, so that the full-scale read tests
# the pixel's own extrapolation and not a copy of itself.
def pixel_figures(folder, charge):
    points = rows(folder, "pixel", "point", 9, len(model_decks.PIXEL_CHARGES))
    if not np.allclose(points[:, 0], model_decks.PIXEL_CHARGES):
        raise BenchError("the pixel sweep ran other charges than it was given")
    levels = points[:, 0]
    fitted = (levels > 0) & (levels <= HALF + 1e-9)
    half = int(np.argmin(abs(levels - HALF)))
    dark, full = points[0], points[-1]
    result = {}
    for port, fd, column in (("a", 1, 5), ("b", 3, 7)):
        steps = (points[:, fd] - points[:, fd + 1]) - (dark[fd] - dark[fd + 1])
        column_steps = (points[:, column] - points[:, column + 1]) - (dark[column] - dark[column + 1])
        if not np.all(np.diff(steps) > 0):
            raise BenchError(f"FD of port {port} does not fall with charge")
        if np.count_nonzero(fitted) < 2:
            raise BenchError("the pixel sweep holds fewer than two charges up to half scale")

        # Fit the FD step as a x + b x^2 over the charge fraction x
        basis = np.column_stack([levels[fitted], levels[fitted] ** 2])
        (linear, bow), *_ = np.linalg.lstsq(basis, steps[fitted], rcond=None)
        result[f"c_fd_{port}"] = charge / linear
        result[f"fd_bow_{port}"] = bow / linear ** 2
        result[f"follower_{port}"] = column_steps[half] / steps[half]
        result[f"pixel_fs_error_{port}_pct"] = ((linear + bow) / steps[-1] - 1) * 100
        result[f"fd_dark_{port}"] = dark[fd] - dark[fd + 1]
        result[f"column_dark_{port}"] = dark[column]
        result[f"column_full_{port}"] = full[column] - full[column + 1]
    return result


# Transfer: FD above its final level while TX is high, and its tail after TX falls
def fd_transfer(time, fd):
    """Excess of FD over its final level just before TX falls and its decay after, from one read."""
    final = records.value_at(time, fd, model_decks.READ_POST)
    kick = records.value_at(time, fd, model_decks.READ_TX_END - TAIL_SKIP) - final
    window = (time >= model_decks.READ_TX_END + TAIL_SKIP) & (time <= model_decks.READ_TX_END + TAIL_WINDOW)
    excess = fd[window] - final
    if window.sum() < 20 or np.any(excess <= 0):
        raise BenchError("FD does not settle from above after TX falls")
    slope, intercept = np.polyfit(time[window] - model_decks.READ_TX_END, np.log(excess), 1)
    if slope >= 0:
        raise BenchError("FD's excess after TX falls does not decay")
    return {"kick": kick, "tail": float(np.exp(intercept)), "tau": -1 / slope,
            "step": records.value_at(time, fd, model_decks.READ_PRE) - final}


def column_fall(time, column):
    """Fastest fall of the column line once TX has fallen, in V/s.

    FD drops back by the transfer gate's kick as TX falls, and the column can
    follow it only as fast as its load discharges the column line against the
    CDS input, which a column step from a source does not show.
    """
    window = (time >= model_decks.READ_TX_END) & (time <= model_decks.READ_TX_END + TAIL_WINDOW)
    if window.sum() < 20:
        raise BenchError("the record holds too little of the column after TX falls")
    if column[window][-1] >= column[window][0]:
        raise BenchError("the column does not fall after TX falls")
    return -float(np.min(np.gradient(column[window], time[window])))


def transfer_figures(folder):
    """Per port, the excess laws over the FD step from a dark read and a half-scale read, and the column's fall rate."""
    result = {}
    for port in "ab":
        found = {}
        for level, name in (("dark", "transfer_b" if port == "a" else "transfer_a"),
                            ("half", f"transfer_{port}")):
            record = records.read_wrdata(folder / f"{name}.dat", needed=[f"v(xpix{port}.fd)", f"v(col{port})"])
            found[level] = fd_transfer(record["time"], record[f"v(xpix{port}.fd)"])
            if level == "half":
                result[f"col_fall_{port}"] = column_fall(record["time"], record[f"v(col{port})"])
        dark, half = found["dark"], found["half"]
        moved = half["step"] - dark["step"]
        if moved <= 0:
            raise BenchError(f"the half-scale read of port {port} moves FD no further than the dark one")
        result[f"tx_kick_{port}"] = dark["kick"]
        result[f"tx_kick_gain_{port}"] = (half["kick"] - dark["kick"]) / moved
        result[f"fd_tail_{port}"] = dark["tail"]
        result[f"fd_tail_gain_{port}"] = (half["tail"] - dark["tail"]) / moved
        result[f"tau_fd_{port}"] = half["tau"]
    return result


# Core: CDS gain at each code, offsets and the trim step
def core_figures(folder):
    gains, result = {}, {}
    for code in (*CODES, HALF_RUN):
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
    result["half_step"] = gains[HALF_RUN] / gains[model_decks.MID_CODE] - 1
    if not 0 < result["half_step"] / result["trim_step"] < 1:
        raise BenchError(f"the half step moves the gain by {result['half_step']:.3g}, "
                         f"not a part of the {result['trim_step']:.3g} step")
    return result


# VPIXEL: transfer with RST high and in hold, FD-referred through each port's gain
def vpixel_figures(folder, gains, log="vpixel", holds=(0, 1)):
    points = rows(folder, log, "point", 6, 2 * len(holds))
    result = {}
    for hold, name in ((0, "vpix_reset"), (1, "vpix_hold")):
        if hold not in holds:
            continue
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
    """The comparator's input device on inp, its parallel parts joined, as one line for the noise deck.

    The drawn comparator splits each input device into halves, and its
    extracted netlist renames them, so the parts are found by their nets.
    """
    circuits = netlist.subcircuits(Path(path).read_text(errors="replace"))
    try:
        parts = netlist.devices_between(circuits, "cmp_sa", "inp", ("integm", "tail"))
    except netlist.NetlistError as error:
        raise BenchError(str(error)) from None
    if not parts:
        raise BenchError("cmp_sa has no input device from integm to tail with its gate on inp")
    if len({model for _, model, _ in parts}) > 1 or len({size.get("l") for _, _, size in parts}) > 1:
        raise BenchError("the parts of the input device differ in model or length")
    sizes = [size for _, _, size in parts]
    try:
        joined = {key: sum(float(size[key]) for size in sizes)
                  for key in ("w", "ad", "as", "pd", "ps") if all(key in size for size in sizes)}
    except ValueError as error:
        raise BenchError(f"the input device has a size that is not a plain number: {error}") from None
    if "w" not in joined:
        raise BenchError("the input device has no w")
    parameters = [f"{key}={joined[key]:g}" if key in joined else f"{key}={value}" for key, value in sizes[0].items()]
    return " ".join(["Xpair", "d", "g", "s", "0", parts[0][1], *parameters])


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


def parameters_from(pixel, transfer, core, vpixel, calibration, comparator, fitted, temperature):
    values = {"vref": 0.8, "vpix_step": 0.4}
    values |= {f"{name}_{port}": pixel[f"{name}_{port}"] for name in ("c_fd", "fd_bow") for port in "ab"}
    values |= {f"gain_{port}": pixel[f"follower_{port}"] * core[f"cds_{port}"] for port in "ab"}

    # Port B's bank is tied to mid code, so it takes port A's measured step
    values["trim_step_a"] = values["trim_step_b"] = core["trim_step"]
    values["half_step_a"] = core["half_step"]
    values |= {f"fd_fall_{port}": transfer[f"col_fall_{port}"] / pixel[f"follower_{port}"] for port in "ab"}
    values |= {f"offset_{port}": core[f"offset_{port}"] for port in "ab"}
    values |= {f"{name}_{port}": vpixel[f"{name}_{port}"] for name in ("vpix_reset", "vpix_hold") for port in "ab"}
    values |= {f"{name}_{port}": core[f"{name}_{port}"] for name in ("tau", "slew") for port in "ab"}
    values |= {name: value for name, value in transfer.items() if not name.startswith("col_fall")}
    values |= {f"release_{port}": fitted["estimate"][f"release_{port}_uv"] * 1e-6 for port in "ab"}
    values["lorentz_count"] = fitted["rms"].size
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


def block_runs(folder, header, circuit, temperature, simulators=SIMULATORS):
    """Every block run at one corner, and the model parameters taken from them.

    Returns the parameters and the figures that they came from.
    """
    charge = model_decks.full_scale_charge()
    with ThreadPoolExecutor(simulators) as pool:
        def submit(name, text):
            return pool.submit(simulate, folder, name, text)

        pixel_run = submit("pixel", model_decks.pixel(header, circuit))
        calibration_run = submit("calibration", model_decks.calibration(header, circuit, "calibration.dat"))
        noise_run = submit("noise", model_decks.noise(header, circuit))
        vpixel_run = submit("vpixel", model_decks.vpixel(header, circuit))
        transfer_runs = [submit(f"transfer_{port}", model_decks.read(header, circuit, model_decks.MID_CODE, *levels,
                                                                      record=f"transfer_{port}.dat"))
                         for port, levels in (("a", (HALF, 0.0)), ("b", (0.0, HALF)))]

        # Core runs from the pixel's own column levels
        pixel_run.result()
        pixel = pixel_figures(folder, charge)
        dark = (pixel["column_dark_a"] + pixel["column_dark_b"]) / 2
        full = (pixel["column_full_a"] + pixel["column_full_b"]) / 2
        step_runs = [submit(f"core_code{code}", model_decks.core_step(header, circuit, code, dark, QUARTER * full))
                     for code in CODES]
        step_runs.append(submit(f"core_code{HALF_RUN}", model_decks.core_step(
            header, circuit, model_decks.MID_CODE, dark, QUARTER * full, half=1)))
        settle_run = submit("settle", model_decks.core_step(header, circuit, model_decks.MID_CODE, dark, full, "settle.dat"))

        # StrongARM input device at its bias while it integrates
        calibration_text = calibration_run.result()
        calibration_record = records.read_wrdata(folder / "calibration.dat",
                                                 needed=["v(cmpclk)", "v(xcmp.integm)", "v(xcmp.integp)", "v(xcmp.tail)",
                                                         "v(cmpp)", "v(vdda)", "latch_vth"])
        window = integration_window(calibration_record)
        pair_run = submit("comparator", model_decks.comparator_pair(
            header, circuit, input_device(circuit), window["input"], window["tail"], window["integrating"]))

        for run in [*step_runs, settle_run, vpixel_run, noise_run, *transfer_runs]:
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
    transfer = transfer_figures(folder)
    calibration = calibration_figures(folder, calibration_text, window, gains)
    comparator = strongarm_noise(folder, pair_text, window)
    fitted = noise_figures(folder, temperature)
    values = parameters_from(pixel, transfer, core, vpixel, calibration, comparator, fitted, temperature)
    return values, {"pixel": pixel, "core": core, "gains": gains, "calibration": calibration, "window": window,
                    "comparator": comparator, "fitted": fitted}


# Hold transfer under mismatch
def mismatch_header(text, seed):
    """The corner's header with the kit's mismatch switched on at a fixed seed.

    A header that signoff wrote for a mismatch sample already has the switch on
    and its own seed, and is kept as it is.
    """
    if re.search(r"^\.param MC_MM_SWITCH=1\s*$", text, re.M):
        return text
    if not re.search(r"^\.param MC_MM_SWITCH=0\s*$", text, re.M) or not re.search(r"^\.option seed=\d+", text, re.M):
        raise BenchError("the header sets no mismatch switch or no seed")
    text = re.sub(r"^\.param MC_MM_SWITCH=0\s*$", ".param MC_MM_SWITCH=1", text, flags=re.M)
    return re.sub(r"^\.option seed=\d+", f".option seed={seed}", text, flags=re.M)


def hold_differences(folder, header, circuit, gains, simulators=SIMULATORS):
    """Relative port difference of the VPIXEL hold transfer, one value for each mismatch seed."""
    text = Path(header).read_text()
    seeds = HOLD_SEEDS if "MC_MM_SWITCH=0" in text else (0,)

    def one(seed):
        path = folder / f"header_mismatch{seed}.spice"
        path.write_text(mismatch_header(text, seed))
        name = f"vpixel_mismatch{seed}"
        simulate(folder, name, model_decks.vpixel(str(path), circuit, holds=(1,)))
        found = vpixel_figures(folder, gains, log=name, holds=(1,))
        return model_record.relative_difference(found["vpix_hold_a"], found["vpix_hold_b"])

    with ThreadPoolExecutor(simulators) as pool:
        return list(pool.map(one, seeds))


# Agreement with the transistors
def point_name(point):
    """code32, or code32h with the half step on."""
    code, half = point
    return f"code{code}" + ("h" if half else "")


def agreement(compiled, name, parameters, codes, reads, early):
    """Model against transistor reads at each code, and at the early sample at the search's code.

    codes are (bank code, half step) points, and reads maps each point to its
    transistor read (A full, B dark); early is the point whose early sample is
    compared. Errors are in % of the transistor's
    full-scale difference at that code. The early sample is compared as the
    share of the full-scale difference reached by then, so that it judges the
    settling alone and leaves the gain to the full-scale comparisons.
    """
    charge = model_decks.full_scale_charge()
    errors = {}
    for code in codes:
        label = point_name(code)
        record = model_runs.run(compiled, f"{name}_{label}", parameters, 1, SEED_NOISE, charges=[(charge, 0.0)],
                                code=code[0], half=code[1], early=reads["early_s"])
        transistor = reads[code]
        step_a, step_b = model_record.steps(record["read"])
        errors[label] = model_record.fs_error_pct(step_a[0] - step_b[0], transistor["post"])
        errors[f"{label}_signed"] = (step_a[0] - step_b[0] - transistor["post"]) / transistor["post"] * 100
        errors[f"{label}_model_mv"] = (step_a[0] - step_b[0]) * 1e3
        if code == early:
            early_a, early_b = model_record.steps(record["early"])
            model_early = early_a[0] - early_b[0]
            errors["early_signed"] = (model_early / (step_a[0] - step_b[0]) - transistor["early"] / transistor["post"]) * 100
            errors["early"] = abs(errors["early_signed"])
            errors["early_model_mv"] = model_early * 1e3
    return errors


def transistor_read(folder, point):
    """Full-scale and early differences of a transistor read's point row."""
    return {"post": (point[1] - point[0]) - (point[3] - point[2]), "early": (point[8] - point[0]) - (point[9] - point[2])}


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
    values, blocks = block_runs(folder, header, circuit, temperature)
    pixel, core, calibration = blocks["pixel"], blocks["core"], blocks["calibration"]
    fitted, window, comparator = blocks["fitted"], blocks["window"], blocks["comparator"]
    progress(f"block runs done after {time.monotonic() - started:.0f} s")

    # Hold transfer's port difference under mismatch
    differences = hold_differences(folder, header, circuit, blocks["gains"])
    worst_difference = max(differences, key=abs)
    sigma_difference = float(np.std(differences, ddof=1)) if len(differences) > 1 else abs(worst_difference)
    progress(f"hold transfer difference over {len(differences)} mismatch samples: worst {worst_difference * 100:+.3f}%, "
             f"sigma {sigma_difference * 100:.3f}%")

    # Parameter files of the model runs
    comments = [f"Channel model parameters at {corner}",
                "From the model bench's ngspice block runs at this corner, extracted core"]
    parameters = folder / "parameters.txt"
    model_runs.write_parameters(parameters, values, comments)
    quiet_values = values | {"noise_on": 0.0}
    quiet = folder / "parameters_quiet.txt"
    model_runs.write_parameters(quiet, quiet_values, comments + ["Noise off"])
    ripple_values = values | {"gain_a": values["gain_a"] * (1 + RIPPLE_GAIN_ERROR)}
    rippled = {}
    hold_mean = (values["vpix_hold_a"] + values["vpix_hold_b"]) / 2
    differences_run = {"matched": 0.0, "measured": worst_difference, "3sigma_plus": 3 * sigma_difference,
                       "3sigma_minus": -3 * sigma_difference, "stated_plus": STATED_DIFFERENCE,
                       "stated_minus": -STATED_DIFFERENCE}
    for label, difference in differences_run.items():
        path = folder / f"parameters_ripple_{label}.txt"
        changes = {"vpix_hold_a": hold_mean * (1 + difference / 2), "vpix_hold_b": hold_mean * (1 - difference / 2)}
        model_runs.write_parameters(path, ripple_values | changes,
                                    comments + [f"Port A's gain {RIPPLE_GAIN_ERROR:.0%} high, for the trim search",
                                                f"Hold transfer ports {difference * 100:+.4f}% apart"])
        rippled[label] = path
    compiled = model_runs.compile_model(folder)
    progress("model compiled")

    # Full scale on each port in turn, noise off
    early = round(3 * (values["tau_a"] + values["tau_b"]) / 2 / EARLY_GRID) * EARLY_GRID
    full_scale = model_runs.run(compiled, "model_full_scale", quiet, 4, SEED_NOISE,
                                charges=[(charge, 0.0), (0.0, 0.0), (0.0, charge), (0.0, 0.0)])
    code = int(full_scale["read"]["code"][0])
    half = int(full_scale["read"]["half"][0])
    search = (code, half)
    progress(f"model trim code {code}, half step {half}, early sample {early * 1e9:.0f} ns after TX falls")

    codes = sorted({(0, 0), search, (63, 0)})
    with ThreadPoolExecutor(3) as pool:
        transistor_runs = {one: pool.submit(simulate, folder, f"read_{point_name(one)}",
                                            model_decks.read(header, circuit, one[0], 1.0, 0.0, early=early, half=one[1]))
                           for one in codes}
        noise_reads = pool.submit(model_runs.run, compiled, "model_noise", parameters, READS_NOISE, SEED_NOISE)
        ripple_reads = {label: pool.submit(model_runs.run, compiled, f"model_ripple_{label}", path, READS_RIPPLE,
                                           SEED_RIPPLE, ripple=(RIPPLE_AMPLITUDE, RIPPLE_HZ), quiet_after_trim=True)
                        for label, path in rippled.items()}
        reads = {}
        for one, run in transistor_runs.items():
            run.result()
            (point,) = rows(folder, f"read_{point_name(one)}", "point", 10, 1)
            reads[one] = transistor_read(folder, point)
        noisy = noise_reads.result()["read"]
        rippling = {label: run.result()["read"] for label, run in ripple_reads.items()}
    reads["early_s"] = early

    # Agreement at every code, and the two slips that it must catch
    found = agreement(compiled, "agree", quiet, codes, reads, search)
    slips = {}
    for label, changes in (("trim_step", {"trim_step_a": 10 * values["trim_step_a"], "trim_step_b": 10 * values["trim_step_b"]}),
                           ("tau", {"tau_a": 3 * values["tau_a"], "tau_b": 3 * values["tau_b"]})):
        path = folder / f"parameters_slip_{label}.txt"
        model_runs.write_parameters(path, quiet_values | changes, comments + [f"Deliberate slip of {label}, for the check"])
        slipped = agreement(compiled, f"slip_{label}", path, codes, reads, search)
        slips[label] = max(slipped[key] for key in (*[point_name(one) for one in codes], "early"))
        if slips[label] <= AGREEMENT_LIMIT_PCT:
            progress(f"warning: the {label} slip agrees within {slips[label]:.3f}%, so the comparison misses it")
    parts = {"code0": found["code0"], "code63": found["code63"], "search": found[point_name(search)], "early": found["early"]}

    # Dynamic range over the dark reads, from the autozero level and from the pre sample
    noise_code = int(noisy["code"][0])
    gain_a, gain_b = model_runs.port_gains(values, noise_code, int(noisy["half"][0]))
    noise_fd = model_record.noise_at_fd(noisy["post_a"] - noisy["post_b"], gain_a, gain_b)
    step_a, step_b = model_record.steps(noisy)
    noise_two_sample = model_record.noise_at_fd(step_a - step_b, gain_a, gain_b)

    # Ripple left after trim, noise off once the search is done
    rejection = {}
    for label, reads_rippled in rippling.items():
        ripple_code = int(reads_rippled["code"][0])
        ripple_gains = model_runs.port_gains(ripple_values, ripple_code, int(reads_rippled["half"][0]))
        residual = model_record.sine_amplitude(reads_rippled["time_us"] * 1e-6,
                                               reads_rippled["post_a"] - reads_rippled["post_b"], RIPPLE_HZ)
        rejection[label] = (model_record.dynamic_range_db(RIPPLE_AMPLITUDE, residual / np.mean(ripple_gains)),
                            ripple_code, residual / np.mean(ripple_gains))

    figures = {
        "dr_db": model_record.dynamic_range_db(SWING, noise_fd),
        "fs_error_pct": max(parts.values()),
        "fs_error_code0_pct": parts["code0"],
        "fs_error_search_pct": parts["search"],
        "fs_error_code63_pct": parts["code63"],
        "fs_error_early_pct": parts["early"],
        "fs_error_code0_signed_pct": found["code0_signed"],
        "fs_error_search_signed_pct": found[f"{point_name(search)}_signed"],
        "fs_error_code63_signed_pct": found["code63_signed"],
        "fs_error_early_signed_pct": found["early_signed"],
        "slip_trim_step_error_pct": slips["trim_step"],
        "slip_tau_error_pct": slips["tau"],
        "ripple_rej_db": rejection["measured"][0],
        "ripple_rej_3sigma_db": min(rejection["3sigma_plus"][0], rejection["3sigma_minus"][0]),
        "ripple_rej_stated_db": min(rejection["stated_plus"][0], rejection["stated_minus"][0]),
        "ripple_rej_matched_db": rejection["matched"][0],
        "stated_difference_pct": STATED_DIFFERENCE * 100,
        "hold_difference_pct": worst_difference * 100,
        "hold_difference_sigma_pct": sigma_difference * 100,
        "hold_difference_samples": len(differences),
        "noise_fd_uv": noise_fd * 1e6,
        "noise_two_sample_uv": noise_two_sample * 1e6,
        "noise_estimate_uv": fitted["estimate"]["vn_in_diff_uv"],
        "noise_reads": noisy["index"].size,
        "fs_model_mv": found[f"{point_name(search)}_model_mv"],
        "fs_transistor_mv": reads[search]["post"] * 1e3,
        "fs_transistor_code0_mv": reads[(0, 0)]["post"] * 1e3,
        "fs_transistor_code63_mv": reads[(63, 0)]["post"] * 1e3,
        "early_model_mv": found["early_model_mv"],
        "early_transistor_mv": reads[search]["early"] * 1e3,
        "early_after_tx_ns": early * 1e9,
        "trim_code": code,
        "trim_half": half,
        "half_step_pct": values["half_step_a"] * 100,
        "noise_trim_code": noise_code,
        "ripple_trim_code": rejection["measured"][1],
        "ripple_residual_fd_uv": rejection["measured"][2] * 1e6,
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
        "fd_bow_a_per_v": values["fd_bow_a"],
        "pixel_fs_error_a_pct": pixel["pixel_fs_error_a_pct"],
        "fd_dark_mv": pixel["fd_dark_a"] * 1e3,
        "tx_kick_a_mv": values["tx_kick_a"] * 1e3,
        "fd_tail_a_mv": values["fd_tail_a"] * 1e3,
        "tau_fd_a_ns": values["tau_fd_a"] * 1e9,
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
    progress("from the model: dr_db, ripple_rej_*, noise_*, fs_model_mv, early_model_mv, slip_*, trim codes, "
             "ripple_residual_fd_uv")
    progress("from ngspice, extracted core with schematic pixels, loads, bias and comparator: "
             "fs_transistor_*, early_transistor_mv, hold_difference_* (kit mismatch at fixed seeds), "
             "noise_estimate_uv and every model parameter")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    progress(f"done after {time.monotonic() - started:.0f} s")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, model_runs.ModelError, records.RecordError, netlist.NetlistError, ValueError) as error:
        progress(f"failed: {error}")
        sys.exit(1)

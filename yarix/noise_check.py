"""Transient check of the sampled noise terms"""

import argparse
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from . import bench_noise, model_decks, netlist, noise, records

# Read cycle of the check: autozero, then the hold up to the signal sample
# The cycle is shorter than a read, to keep the run to minutes. Only white noise
# is checked, and its sampled terms do not depend on the interval once it is far
# longer than either loop's time constant, so the estimate is taken at this interval.
PERIOD = 1.0e-6
AZ_END = 0.4e-6
SAMPLE_AFTER = 0.55e-6

# Noise sources step every nanosecond, well inside the switch's own time constant
SOURCE_STEP = 1e-9
SEEDS = (11, 12, 13)
READS = 70
QUIET_READS = 4

# OTA input noise is taken white, at its floor between these frequencies
WHITE_BAND = (2e6, 5e6)


def say(text):
    print(f"noise check: {text}", file=sys.stderr, flush=True)


def run(folder, name, text):
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True, timeout=3 * 3600)
    (folder / f"{name}.log").write_text(done.stdout + done.stderr)
    failure = model_decks_failure(done.stdout + done.stderr)
    if done.returncode != 0 or failure:
        raise RuntimeError(f"ngspice failed on {name} ({failure or done.returncode}), see {folder / name}.log")
    return done.stdout


def model_decks_failure(text):
    for line in text.splitlines():
        if line.lstrip().lower().startswith(("error", "fatal")) or "Timestep too small" in line:
            return line.strip()
    return ""


def core_body(ota_sigma, switch, static=False):
    """Both ports at mid code on a quiet column, port A with its seeded sources."""
    core = model_decks.core(model_decks.MID_CODE).replace("Xcore cola colb outa outb vref az azb",
                                                          "Xcore cola colb outa outb vota az azb")
    if static:
        gates = """
* Autozero gates held, for the small-signal gains
.param az_level = {vdd} azb_level = 0
Vaz baz 0 {az_level}
Raz baz az 1k
Vazb bazb 0 {azb_level}
Razb bazb azb 1k
Vota vota vref dc 0 ac 1
"""
    else:
        gates = f"""
* Autozero in every cycle, released {SAMPLE_AFTER * 1e6:g} us before the sample
Vaz baz 0 PULSE({{vdd}} 0 {AZ_END:g} 5n 5n {PERIOD - AZ_END - 10e-9:g} {PERIOD:g})
Raz baz az 1k
Vazb bazb 0 PULSE(0 {{vdd}} {AZ_END:g} 5n 5n {PERIOD - AZ_END - 10e-9:g} {PERIOD:g})
Razb bazb azb 1k

* OTA input noise in series with the OTA's reference input
Vota vota vref trrandom(2 {SOURCE_STEP:g} 0 {ota_sigma:.6g} 0)
* Channel noise of port A's autozero switch, as a current across each device
* Each device's noise current follows the square root of its conductance, taken
* from its overdrive in triode, so that it fades as the switch opens. A source at
* the on-conductance would charge Cf without limit in every hold.
Vnoisen noisen 0 trrandom(2 {SOURCE_STEP:g} 0 1 0)
Vnoisep noisep 0 trrandom(2 {SOURCE_STEP:g} 0 1 0)
.func relu(x) {{x * u(x)}}
Bswitch outa xcore.xampa_sum I = {switch["sigma_n"]:.6g} * v(noisen) * sqrt(relu(v(az) - v(xcore.xampa_sum) - {switch["vt_n"]:.6g}) / {switch["drive_n"]:.6g})
+ + {switch["sigma_p"]:.6g} * v(noisep) * sqrt(relu(v(xcore.xampa_sum) - v(azb) - {switch["vt_p"]:.6g}) / {switch["drive_p"]:.6g})
"""
    return f"""
{model_decks.SUPPLIES}
{model_decks.column_drive(1.8, 0.0, 1e-6)}
{gates}
{model_decks.comparator_gates(0.1e-6)}
{core}
.option reltol=1e-4
"""


def transfers(folder, header, circuit, switch):
    """Gain from the OTA's reference input to port A's output, in autozero and in a weakly held hold.

    The autozero operating point also gives each switch device's conductance and threshold.
    """
    prints = []
    for name, model in switch:
        kind = "n" if "nfet" in model else "p"
        for parameter in ("gds", "vth"):
            prints += [f"let value = @m.xcore.{name}.m{model}[{parameter}]", f'echo "switch_{parameter}_{kind} = $&value"']
    prints += ["let value = v(xcore.xampa_sum)", 'echo "switch_sum_v = $&value"', "let value = v(vdda)",
               'echo "switch_vdd_v = $&value"']
    newline = "\n"
    control = f"""
set wr_vecnames
set wr_singlescale
op
{newline.join(prints)}
ac dec 20 1k 1g
wrdata transfer_az.dat v(outa)
alterparam az_level = 1.0
alterparam azb_level = {{vdd}}
reset
op
ac dec 20 1k 1g
wrdata transfer_hold.dat v(outa)
"""
    text = model_decks.deck("Reference-input gain of port A in autozero and in hold", header, circuit,
                            core_body(0, None, static=True), control)
    return run(folder, "transfers", text)


def seeded_run(folder, header, circuit, seed, ota_sigma, switch, reads):
    body = core_body(ota_sigma, switch)
    instants = [AZ_END + SAMPLE_AFTER + PERIOD * read for read in range(1, reads + 1)]
    measures = "\n".join(f"meas tran post{read} find v(outa) at={instant * 1e9:.6g}n" for read, instant in enumerate(instants))
    echoes = "\n".join(f'echo "post {read} $&post{read}"' for read in range(len(instants)))
    control = f"""
setseed {seed}
save v(outa)
tran {SOURCE_STEP:g} {PERIOD * (reads + 1) + 10e-9:g} 0 {SOURCE_STEP:g}
{measures}
{echoes}
"""
    name = f"seed{seed}"
    text = model_decks.deck(f"Seeded transient noise of port A, seed {seed}", header, circuit, body, control)
    run(folder, name, text)
    return records.read_points(folder / f"{name}.log", "post", 2)[:, 1]


def main(argv=None):
    parser = argparse.ArgumentParser(description="Check the sampled noise terms against a seeded transient run")
    parser.add_argument("run", type=Path, help="a model bench run folder, with its header, netlist and noise records")
    parser.add_argument("--reads", type=int, default=READS)
    parser.add_argument("--sources", choices=("both", "ota", "switch"), default="both",
                        help="which seeded sources act, to see each term alone")
    options = parser.parse_args(argv)
    source = options.run.resolve()
    folder = source / ("noise_check" if options.sources == "both" else f"noise_check_{options.sources}")
    folder.mkdir(exist_ok=True)
    header, circuit = str(source / "header.spice"), str(source / "cells.spice")

    # Size the sources from the hold and autozero noise records
    roles = bench_noise.core_roles(source)
    switch = [(path, model) for path, (model, _) in
              netlist.flatten(netlist.subcircuits(Path(circuit).read_text(errors="replace")), "cds_core").items()
              if roles.get(path) == "az_a"]
    hold = records.read_wrdata(source / "noise_hold.dat", needed=["frequency"], finite=False)
    autozero = records.read_wrdata(source / "noise_az_a.dat", needed=["frequency"], finite=False)
    _, ota_hold, _, _ = bench_noise.hold_contributions(hold, roles)
    ota_az, _ = bench_noise.ota_autozero(autozero, "a", roles)
    frequency = hold["frequency"]
    loop_gain = noise.noise_gain(frequency, ota_hold["a"], ota_az, *bench_noise.GAIN_BAND)
    band = (frequency >= WHITE_BAND[0]) & (frequency <= WHITE_BAND[1])
    white = float(np.median(ota_az[band]))
    log = (source / "noise.log").read_text(errors="replace")
    unit = bench_noise.logged(log, "cu_ff") * 1e-15
    temperature = re.search(r"^\.temp\s+(\S+)", Path(header).read_text(), re.M)
    if not temperature:
        raise RuntimeError(f"{header} sets no temperature")
    kelvin = noise.BOLTZMANN * (float(temperature[1]) + 273.15)

    text = transfers(folder, header, circuit, switch)
    summing, supply = bench_noise.logged(text, "switch_sum_v"), bench_noise.logged(text, "switch_vdd_v")
    found = {f"{parameter}_{kind}": bench_noise.logged(text, f"switch_{parameter}_{kind}")
             for parameter in ("gds", "vth") for kind in "np"}
    conductance = found["gds_n"] + found["gds_p"]
    hold_gain = records.read_wrdata(folder / "transfer_hold.dat", needed=["v(outa)"])
    az_gain = records.read_wrdata(folder / "transfer_az.dat", needed=["v(outa)"])
    ota_sigma = white * np.sqrt(1 / (2 * SOURCE_STEP)) * (options.sources != "switch")
    scale = float(options.sources != "ota")
    sources = {"vt_n": found["vth_n"], "vt_p": abs(found["vth_p"]),
               "drive_n": supply - summing - found["vth_n"], "drive_p": summing - abs(found["vth_p"])}
    sources |= {f"sigma_{kind}": scale * np.sqrt(4 * kelvin * found[f"gds_{kind}"] / (2 * SOURCE_STEP)) for kind in "np"}

    # Leave out a device that is off at the summing node's level (the PMOS at VREF)
    for kind in "np":
        if sources[f"drive_{kind}"] <= 0:
            sources[f"sigma_{kind}"], sources[f"drive_{kind}"] = 0.0, 1.0
    quiet_sources = sources | {"sigma_n": 0.0, "sigma_p": 0.0}
    say(f"OTA white floor {white * 1e9:.1f} nV/rtHz, switch conductance {conductance * 1e6:.1f} uS, noise gain {loop_gain:.3f}")

    # Estimate at port A's output, as the noise bench makes it
    feedback = bench_noise.FEEDBACK_UNITS * unit + bench_noise.wiring_between(Path(circuit).read_text(errors="replace"),
                                                                               "outa", "xampa_sum")
    ktc = np.sqrt(kelvin * loop_gain * feedback) / feedback
    later = white * np.abs(hold_gain["v(outa)"])
    earlier = (loop_gain - 1) * white * np.abs(az_gain["v(outa)"])
    ota = noise.sampled_difference(hold_gain["frequency"], later, earlier, SAMPLE_AFTER)
    estimate = noise.quadrature(ktc * (options.sources != "ota"), ota * (options.sources != "switch"))
    say(f"estimate at port A's output: kT/C {ktc * 1e6:.1f} uV, OTA white {ota * 1e6:.1f} uV, together {estimate * 1e6:.1f} uV")

    # Seeded transient runs and a quiet one for the noise-free levels
    # Take the quiet level from the later reads, which must stand still against the noise
    levels = seeded_run(folder, header, circuit, 0, 0.0, quiet_sources, QUIET_READS)
    if np.ptp(levels[1:]) > 0.02 * estimate:
        raise RuntimeError(f"the quiet reads move by {np.ptp(levels[1:]) * 1e6:.2f} uV")
    with ThreadPoolExecutor(len(SEEDS)) as pool:
        seeded = [pool.submit(seeded_run, folder, header, circuit, seed, ota_sigma, sources, options.reads)
                  for seed in SEEDS]
        deviations = np.concatenate([run.result() - np.mean(levels[1:]) for run in seeded])
    measured = float(np.std(deviations, ddof=1))
    spread = measured / np.sqrt(2 * (deviations.size - 1))
    result = {"reads": deviations.size, "transient_uv": measured * 1e6, "transient_sigma_uv": spread * 1e6,
              "estimate_uv": estimate * 1e6, "ktc_uv": ktc * 1e6, "ota_white_uv": ota * 1e6,
              "error_pct": (estimate / measured - 1) * 100}
    for name, value in result.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()

"""Figures of the noise bench"""

import os
import re
import sys
from pathlib import Path

import numpy as np

from . import netlist, noise, records

# Autozero release to the signal sample in the read sequence
CDS_INTERVAL = 2.7e-6

# Summing node units: Cs 16, Cf 8 and Cb 1
SUMMING_UNITS = 25

MOS_PARTS = {"1overf", "id", "igb", "igd", "igs", "rbdb", "rbpb", "rbpd", "rbps", "rbsb", "rd", "rg", "rs"}

GROUPS = [
    ("sf", r"\.xpix[ab]\.xmsf\."),
    ("col_load", r"\.xload[ab]\."),
    ("bias", r"\.xbias\."),
]

# Devices that only give the hold phase its operating point
# The autozero switches of the core join them, found by their nets.
HELD_OPEN = r"\.xpix[ab]\.xmrst\."


def core_device(name):
    """Path of a noise source inside the core instance, or None."""
    match = re.search(r"\.xcore\.(.+)\.m[^.]+$", name)
    return match.group(1) if match else None


def core_roles(folder):
    """Role of each core device, from the netlist that the run simulated."""
    path = folder / "cells.spice"
    if not path.is_file():
        raise records.RecordError(f"{path}: no such netlist")
    circuits = netlist.subcircuits(path.read_text(errors="replace"))
    return netlist.core_roles(netlist.flatten(circuits, "cds_core"))


def device_columns(record):
    """Each device's whole output noise density, not its parts."""
    columns = {}
    for name in record:
        if not name.startswith("onoise") or name in ("onoise_spectrum", "onoise_total"):
            continue
        if name.rsplit(".", 1)[-1] in MOS_PARTS or name.endswith(("_thermal", "_1overf")):
            continue
        columns[name] = record[name]
    if not columns:
        raise records.RecordError("the noise record names no device")
    return columns


def split_broken(columns):
    """Devices whose density the kit models give as negative or not a number."""
    broken = sorted(name for name, density in columns.items() if not np.all(np.isfinite(density)) or np.any(density < 0))
    return {name: density for name, density in columns.items() if name not in broken}, broken


def hold_devices(record, roles):
    """Devices that make noise in a real hold, and those left out as broken or held open."""
    columns, broken = split_broken(device_columns(record))
    kept, held_open = {}, []
    for name, density in columns.items():
        role = roles.get(core_device(name), "")
        if re.search(HELD_OPEN, name) or role.startswith("az_"):
            held_open.append(name)
        else:
            kept[name] = density
    if not held_open:
        raise records.RecordError("the noise record has none of the devices held open in a read")
    return kept, broken, held_open


def hold_contributions(record, roles):
    frequency = record["frequency"]
    kept, broken, held_open = hold_devices(record, roles)
    sums = {group: 0.0 for group, _ in GROUPS}
    sums["ota_hold"] = 0.0
    sums["other"] = 0.0
    for name, density in kept.items():
        role = roles.get(core_device(name), "")
        if role.startswith("ota_"):
            group = "ota_hold"
        else:
            group = next((group for group, pattern in GROUPS if re.search(pattern, name)), "other")
        sums[group] += noise.integrated_rms(frequency, density, interval=CDS_INTERVAL) ** 2
    return sums, broken, held_open


def ota_sampled(record, port, roles):
    """OTA noise at the summing node in autozero, all of it sampled at release."""
    frequency = record["frequency"]
    columns, broken = split_broken(device_columns(record))
    ota = [density for name, density in columns.items() if roles.get(core_device(name)) == f"ota_{port}"]
    if not ota:
        raise records.RecordError(f"the autozero record of port {port} has no OTA device")
    return float(np.sqrt(sum(noise.integrated_rms(frequency, density) ** 2 for density in ota))), broken


def logged(log, name):
    match = re.findall(rf"^{name} = (\S+)$", log, re.M)
    if len(match) != 1:
        raise records.RecordError(f"the log gives {name} {len(match)} times, not once")
    return float(match[0])


def figures(folder, temperature, log_name="run.log"):
    log = (folder / log_name).read_text(errors="replace")
    gain = {port: logged(log, f"gain_fd_{port}") for port in "ab"}
    follower = {port: logged(log, f"sf_gain_{port}") for port in "ab"}
    unit = logged(log, "cu_ff") * 1e-15

    roles = core_roles(folder)
    hold = records.read_wrdata(folder / "noise_hold.dat", needed=["frequency"], finite=False)
    sums, broken, held_open = hold_contributions(hold, roles)
    gain_diff = (gain["a"] + gain["b"]) / 2
    result = {f"{group}_uv": np.sqrt(power) / gain_diff * 1e6 for group, power in sums.items()}
    hold_total = np.sqrt(sum(sums.values())) / gain_diff

    # Autozero release of each port, referred to FD through the follower
    ktc = noise.sampled_ktc(SUMMING_UNITS * unit, temperature)
    release = []
    for port in "ab":
        ota, broken_az = ota_sampled(records.read_wrdata(folder / f"noise_az_{port}.dat", needed=["frequency"], finite=False), port, roles)
        broken += broken_az
        sampled = noise.quadrature(ktc, ota) / follower[port]
        result[f"az_ota_{port}_uv"] = ota / follower[port] * 1e6
        result[f"az_release_{port}_uv"] = sampled * 1e6
        release.append(sampled)
    result["az_ktc_uv"] = ktc / np.mean(list(follower.values())) * 1e6
    result["hold_total_uv"] = hold_total * 1e6
    result["vn_in_diff_uv"] = noise.quadrature(hold_total, *release) * 1e6
    result["devices_left_out"] = len(set(broken)) + len(held_open)
    return result, sorted(set(broken)), held_open


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    temperature = float(os.environ.get("SIGNOFF_TEMP", "27"))
    print(f"noise: reading the records in {folder}", file=sys.stderr)
    result, broken, held_open = figures(folder, temperature)
    for name in held_open:
        print(f"noise: left out, open in a real hold: {name}", file=sys.stderr)
    for name in broken:
        print(f"noise: left out, negative or undefined density from the kit model: {name}", file=sys.stderr)
    for name, value in result.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()

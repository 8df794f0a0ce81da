"""Figures of the noise bench"""

import os
import re
import sys
from pathlib import Path

import numpy as np

from . import netlist, noise, records

# Autozero release to the signal sample in the read sequence
CDS_INTERVAL = 2.7e-6

# Units of the summing node's capacitors, and of the bridge node (Cb, bank and dummy)
SAMPLING_UNITS = 16
FEEDBACK_UNITS = 8
BRIDGE_UNITS = 65

# Band where the OTA's loops both hold their low-frequency gain, above the weakly
# held switch's corner, for the ratio of its hold and autozero noise
GAIN_BAND = (3e3, 3e4)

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
    """CDS power of each group at the output in hold, and each port's OTA density apart."""
    frequency = record["frequency"]
    kept, broken, held_open = hold_devices(record, roles)
    sums = {group: 0.0 for group, _ in GROUPS}
    sums["other"] = 0.0
    ota = {port: np.zeros(frequency.size) for port in "ab"}
    for name, density in kept.items():
        role = roles.get(core_device(name), "")
        if role.startswith("ota_"):
            ota[role[-1]] += density ** 2
            continue
        group = next((group for group, pattern in GROUPS if re.search(pattern, name)), "other")
        sums[group] += noise.integrated_rms(frequency, density, interval=CDS_INTERVAL) ** 2
    return sums, {port: np.sqrt(power) for port, power in ota.items()}, broken, held_open


def ota_autozero(record, port, roles):
    """Density of one port's OTA at its output in autozero, where the output is the summing node."""
    columns, broken = split_broken(device_columns(record))
    ota = [density for name, density in columns.items() if roles.get(core_device(name)) == f"ota_{port}"]
    if not ota:
        raise records.RecordError(f"the autozero record of port {port} has no OTA device")
    return np.sqrt(sum(density ** 2 for density in ota)), broken


def wiring_between(text, first, second):
    """Extracted capacitance of the CDS core between two of its nets, 0 in a schematic."""
    found = re.search(r"^\.subckt\s+cds_core\b(.*?)^\.ends", text, re.M | re.S | re.I)
    if not found:
        raise records.RecordError("the netlist has no cds_core")
    total = 0.0
    for line in found[1].splitlines()[1:]:
        fields = line.split()
        if len(fields) >= 4 and fields[0][0] in "cC" and {fields[1].lower(), fields[2].lower()} == {first, second}:
            total += netlist_value(fields[3])
    return total


def netlist_value(text):
    """A SPICE number with its scale suffix."""
    match = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?\d+)?)(meg|[fpnumk])?f?", text.lower())
    if not match:
        raise records.RecordError(f"'{text}' is not a capacitance")
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, None: 1.0}[match[2]]
    return float(match[1]) * scale


def logged(log, name):
    match = re.findall(rf"^{name} = (\S+)$", log, re.M)
    if len(match) != 1:
        raise records.RecordError(f"the log gives {name} {len(match)} times, not once")
    return float(match[0])


def figures(folder, temperature, log_name="run.log"):
    log = (folder / log_name).read_text(errors="replace")
    gain = {port: logged(log, f"gain_fd_{port}") for port in "ab"}
    unit = logged(log, "cu_ff") * 1e-15
    kelvin = noise.BOLTZMANN * (temperature + 273.15)

    roles = core_roles(folder)
    circuit = (folder / "cells.spice").read_text(errors="replace")
    hold = records.read_wrdata(folder / "noise_hold.dat", needed=["frequency"], finite=False)
    frequency = hold["frequency"]
    sums, ota_hold, broken, held_open = hold_contributions(hold, roles)
    gain_diff = (gain["a"] + gain["b"]) / 2
    result = {f"{group}_uv": np.sqrt(power) / gain_diff * 1e6 for group, power in sums.items()}
    power = sum(sums.values()) / gain_diff ** 2

    # Sampled terms of each port, FD-referred through the noise gain the circuit gives them
    # The charge that the autozero release leaves on the summing node reaches the
    # output over Cf, so its kT C_sum variance is taken over Cs. C_sum / Cf is the
    # noise gain, measured as the OTA's hold density over its autozero density.
    release = {}
    for port in "ab":
        autozero = records.read_wrdata(folder / f"noise_az_{port}.dat", needed=["frequency"], finite=False)
        if not np.array_equal(autozero["frequency"], frequency):
            raise records.RecordError(f"the autozero record of port {port} has other frequencies than the hold record")
        ota_az, broken_az = ota_autozero(autozero, port, roles)
        broken += broken_az
        loop_gain = noise.noise_gain(frequency, ota_hold[port], ota_az, *GAIN_BAND)
        feedback = FEEDBACK_UNITS * unit + wiring_between(circuit, f"out{port}", f"xamp{port}_sum")
        summing = loop_gain * feedback

        # The OTA's noise at the signal sample in hold against its value stored at the release
        ota = noise.sampled_difference(frequency, ota_hold[port] / gain[port],
                                       (loop_gain - 1) * ota_az / gain[port], CDS_INTERVAL)
        ota_cds = noise.integrated_rms(frequency, ota_hold[port] / gain[port], interval=CDS_INTERVAL)
        ktc = np.sqrt(kelvin * summing) / feedback / gain[port]
        bridge = np.sqrt(kelvin / (BRIDGE_UNITS * unit)) * unit / feedback / gain[port]
        result[f"noise_gain_{port}"] = loop_gain
        result[f"c_sum_{port}_ff"] = summing * 1e15
        result[f"c_parasitic_{port}_ff"] = (summing - (SAMPLING_UNITS + FEEDBACK_UNITS + 1) * unit) * 1e15
        result[f"ota_{port}_uv"] = ota * 1e6
        result[f"ota_hold_cds_{port}_uv"] = ota_cds * 1e6
        result[f"az_ktc_{port}_uv"] = ktc * 1e6
        result[f"bridge_ktc_{port}_uv"] = bridge * 1e6

        # The model draws its hold noise from the fitted hold density with CDS, so its
        # sampled part is what the sampled terms add to that
        release[port] = noise.quadrature(ktc, bridge, np.sqrt(max(ota ** 2 - ota_cds ** 2, 0.0)))
        result[f"release_{port}_uv"] = release[port] * 1e6
        power += ota ** 2 + ktc ** 2 + bridge ** 2
    result["hold_cds_uv"] = np.sqrt(sum(sums.values())) / gain_diff * 1e6
    result["vn_in_diff_uv"] = np.sqrt(power) * 1e6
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

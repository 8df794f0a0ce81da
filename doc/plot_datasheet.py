"""Datasheet curves

Generates the datasheet's PNG curves from the records of sign-off runs. Run it
from the project's root through `make datasheet-curves`, which names the runs.
"""

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from yarix import bench_model, knee, linearity, lorentzian, records  # noqa: E402

CORNERS = ("tt", "slow", "fast")
COLOURS = {"tt": "tab:blue", "slow": "tab:red", "fast": "tab:green"}


def corner_folder(spec, bench, corner):
    folder = Path(spec) / bench / corner
    if not folder.is_dir():
        raise records.RecordError(f"{folder}: no run of {bench} at {corner}")
    return folder


def save(figure, path):
    figure.tight_layout()
    figure.savefig(path, dpi=110)
    plt.close(figure)
    print(f"plot_datasheet: wrote {path}")


# Port output against FD swing
def plot_knee(spec, path):
    figure, axes = plt.subplots(figsize=(6, 4))
    for corner in CORNERS:
        points = records.read_points(corner_folder(spec, "knee", corner) / "run.log", "point", 5)
        fd, out = points[:, 1], points[:, 3]
        found = knee.linear_range(fd, out)
        axes.plot(fd, out, "o-", color=COLOURS[corner], markersize=3, label=f"{corner}, linear to {found:.2f} V")
        axes.axvline(found, color=COLOURS[corner], linestyle=":", linewidth=1)
    axes.axvline(0.8, color="black", linestyle="--", linewidth=1, label="full scale, 0.8 V")
    axes.set_xlabel("FD swing (V)")
    axes.set_ylabel("port A output step (V)")
    axes.set_title("Port output against FD swing, extracted core")
    axes.grid(alpha=0.3)
    axes.legend(fontsize=8)
    save(figure, path)


# Deviation from the least-squares line
def plot_inl(spec, path):
    figure, axes = plt.subplots(figsize=(6, 4))
    for corner in CORNERS:
        points = records.read_points(corner_folder(spec, "linearity", corner) / "run.log", "point", 5)
        for port, fd_column, out_column, style in (("A", 1, 3, "o-"), ("B", 2, 4, "s--")):
            fd, out = points[:, fd_column], points[:, out_column]
            order = np.argsort(fd)
            slope, offset = linearity.fit_line(fd, out)
            deviation = (out - slope * fd - offset) / np.ptp(out) * 100
            axes.plot(fd[order], deviation[order], style, color=COLOURS[corner], markersize=3, label=f"{corner}, port {port}")
    axes.set_xlabel("FD swing (V)")
    axes.set_ylabel("deviation from the line (% FS)")
    axes.set_title("INL, extracted core")
    axes.grid(alpha=0.3)
    axes.legend(fontsize=7, ncol=2)
    save(figure, path)


# Settling error after a full-scale transfer
def plot_settling(spec, path):
    figure, axes = plt.subplots(figsize=(6, 4))
    for corner in CORNERS:
        record = records.read_wrdata(corner_folder(spec, "settling", corner) / "settling.dat", needed=["v(outa)", "v(tx)"])
        time, out, gate = record["time"], record["v(outa)"], record["v(tx)"]
        start = records.rising_edges(time, gate, np.max(gate) / 2)[0]
        after = time >= start
        step = out[-1] - np.interp(start, time, out)
        error = np.abs(out[after] - out[-1]) / abs(step) * 100
        axes.semilogy((time[after] - start) * 1e6, np.maximum(error, 1e-4), color=COLOURS[corner], label=corner)
    axes.axhline(0.1, color="black", linestyle="--", linewidth=1, label="0.1%")
    axes.axvline(2.0, color="grey", linestyle=":", linewidth=1, label="2 us")
    axes.set_xlim(0, 4)
    axes.set_ylim(1e-3, 200)
    axes.set_xlabel("time after TX rises (us)")
    axes.set_ylabel("port A error (% of step)")
    axes.set_title("Full-scale settling, extracted core")
    axes.grid(alpha=0.3, which="both")
    axes.legend(fontsize=8)
    save(figure, path)


# Start-up trim search in the whole channel
def plot_trim(spec, path, corner="tt"):
    names = ["v(outa)", "v(outb)", "v(cal)"] + [f"v(trima{bit})" for bit in range(6)]
    record = records.read_wrdata(corner_folder(spec, "channel", corner) / "channel.dat", needed=names)
    time = record["time"]
    level = np.max(record["v(cal)"]) / 2
    code = sum((record[f"v(trima{bit})"] > level).astype(int) << bit for bit in range(6))
    calibrating = time < records.falling_edges(time, record["v(cal)"], level)[-1] + 5e-6
    figure, (upper, lower) = plt.subplots(2, 1, figsize=(7, 5), sharex=True)
    upper.plot(time[calibrating] * 1e6, record["v(outa)"][calibrating], label="OUTA", linewidth=0.8)
    upper.plot(time[calibrating] * 1e6, record["v(outb)"][calibrating], label="OUTB", linewidth=0.8)
    upper.set_ylabel("port output (V)")
    upper.legend(fontsize=8)
    upper.grid(alpha=0.3)
    lower.step(time[calibrating] * 1e6, code[calibrating], where="post", color="black", linewidth=0.8)
    lower.set_ylabel("TRIMA code")
    lower.set_xlabel("time (us)")
    lower.set_yticks([0, 16, 32, 48, 63])
    lower.grid(alpha=0.3)
    upper.set_title(f"Start-up trim search, whole channel at {corner}, extracted core")
    save(figure, path)


# Hold noise at FD with its Lorentzian fit
def plot_noise(spec, path, corner="tt", temperature=27.0):
    fitted = bench_model.noise_figures(corner_folder(spec, "model", corner), temperature)
    frequency, density = fitted["frequency"], fitted["density"]
    figure, axes = plt.subplots(figsize=(6, 4))
    axes.loglog(frequency, np.sqrt(density) * 1e6, color="black", linewidth=2, label="ngspice .noise, one port")
    axes.loglog(frequency, np.sqrt(lorentzian.density(frequency, fitted["rms"], fitted["tau"])) * 1e6,
                color="tab:orange", linestyle="--", label=f"{fitted['rms'].size} Lorentzians, worst {fitted['fit_worst_db']:.2f} dB")
    for rms, tau in zip(fitted["rms"], fitted["tau"]):
        axes.loglog(frequency, np.sqrt(lorentzian.density(frequency, [rms], [tau])) * 1e6, color="tab:orange", linewidth=0.5, alpha=0.6)
    axes.set_ylim(np.sqrt(density.min()) * 1e6 / 30, np.sqrt(density.max()) * 1e6 * 3)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("density at FD (uV/sqrt(Hz))")
    axes.set_title(f"Hold noise and its fit at {corner}, extracted core")
    axes.grid(alpha=0.3, which="both")
    axes.legend(fontsize=8)
    save(figure, path)


# VPIXEL ripple left at the difference, from the model
def plot_ripple(table, path):
    rows = np.loadtxt(table, comments="#")
    if rows.ndim != 2 or rows.shape[1] != 5:
        raise records.RecordError(f"{table}: expected five columns")
    figure, axes = plt.subplots(figsize=(6, 4))
    axes.semilogx(rows[:, 0], rows[:, 3], "o-", label="difference, after trim")
    axes.semilogx(rows[:, 0], rows[:, 4], "s--", label="port A alone")
    axes.axhline(60, color="black", linestyle=":", linewidth=1, label="60 dB")
    axes.set_xlabel("ripple frequency (Hz)")
    axes.set_ylabel("rejection, referred to FD (dB)")
    axes.set_title("VPIXEL ripple rejection at tt, model")
    axes.grid(alpha=0.3, which="both")
    axes.legend(fontsize=8)
    save(figure, path)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--spec", required=True, help="spec folder of a sign-off run of signoff/yarix.toml")
    parser.add_argument("--knee", required=True, help="spec folder of the knee sweep")
    parser.add_argument("--ripple", required=True, help="table of make model-ripple")
    parser.add_argument("--out", default="doc")
    arguments = parser.parse_args()
    out = Path(arguments.out)
    plot_knee(arguments.knee, out / "curve_knee.png")
    plot_inl(arguments.spec, out / "curve_inl.png")
    plot_settling(arguments.spec, out / "curve_settling.png")
    plot_trim(arguments.spec, out / "curve_trim.png")
    plot_noise(arguments.spec, out / "curve_noise.png")
    plot_ripple(arguments.ripple, out / "curve_ripple.png")


if __name__ == "__main__":
    main()

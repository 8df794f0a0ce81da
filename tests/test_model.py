# Model bench tests

from pathlib import Path

import numpy as np
import pytest

from yarix import bench_model, lorentzian, model_decks, model_record, model_runs, netlist, records, settling

CASES = Path(__file__).parent / "cases" / "model"


# Lorentzian fit

FREQUENCY = np.logspace(1, 8, 141)
KNOWN_RMS = np.array([40e-6, 60e-6, 120e-6])
KNOWN_TAU = 1 / (2 * np.pi * np.array([100.0, 1e4, 1e6]))
CORNERS = np.append(10.0 ** np.arange(1, 6), 1e6)


def test_density_of_one_lorentzian():
    tau = 1e-4
    assert lorentzian.density([0.0], 50e-6, tau)[0] == pytest.approx(4 * 50e-6 ** 2 * tau)
    assert lorentzian.density([1 / (2 * np.pi * tau)], 50e-6, tau)[0] == pytest.approx(2 * 50e-6 ** 2 * tau)


def test_fit_of_a_known_lorentzian_sum():
    measured = lorentzian.density(FREQUENCY, KNOWN_RMS, KNOWN_TAU)
    rms, tau = lorentzian.fit(FREQUENCY, measured, CORNERS)
    assert lorentzian.worst_db(FREQUENCY, measured, rms, tau) < 0.1
    assert np.sum(rms ** 2) == pytest.approx(np.sum(KNOWN_RMS ** 2), rel=0.02)
    assert np.all(np.diff(tau) < 0)


def test_fit_doubles_with_the_density():
    measured = lorentzian.density(FREQUENCY, KNOWN_RMS, KNOWN_TAU)
    single, _ = lorentzian.fit(FREQUENCY, measured, CORNERS)
    double, _ = lorentzian.fit(FREQUENCY, 2 * measured, CORNERS)
    assert np.sum(double ** 2) == pytest.approx(2 * np.sum(single ** 2), rel=0.01)


def test_fit_puts_a_corner_at_its_frequency():
    measured = lorentzian.density(FREQUENCY, 80e-6, 1 / (2 * np.pi * 1e4))
    rms, tau = lorentzian.fit(FREQUENCY, measured, [1e3, 1e5])
    main = np.argmax(rms)
    assert 1 / (2 * np.pi * tau[main]) == pytest.approx(1e4, rel=0.02)
    assert rms[main] == pytest.approx(80e-6, rel=0.02)


@pytest.mark.parametrize("scale", [10 ** 0.1, 10 ** -0.1])
def test_worst_db_takes_either_sign(scale):
    measured = lorentzian.density(FREQUENCY, KNOWN_RMS, KNOWN_TAU)
    assert lorentzian.worst_db(FREQUENCY, measured * scale, KNOWN_RMS, KNOWN_TAU) == pytest.approx(1.0)


@pytest.mark.parametrize("frequency, measured", [
    ([1, 2, 3, 4, 5], [1e-12, 1e-12, np.nan, 1e-12, 1e-12]),
    ([1, 2, 3, 4, 5], [1e-12, 1e-12, -1e-12, 1e-12, 1e-12]),
    ([1, 3, 2, 4, 5], [1e-12] * 5),
    ([1, 2, 3, 4, 5], [1e-12] * 4),
    ([1, 2, 3], [1e-12] * 3),
])
def test_fit_refuses_a_garbled_spectrum(frequency, measured):
    with pytest.raises(ValueError):
        lorentzian.fit(frequency, measured, [1.0])


# Dynamic range

def test_noise_at_fd_of_a_known_noise():
    outputs = 0.8 + np.random.default_rng(5).normal(0, 0.5e-3, 20000)
    assert model_record.noise_at_fd(outputs, 1.75, 1.75) == pytest.approx(0.5e-3 / 1.75, rel=0.02)


@pytest.mark.parametrize("gains", [(1.7, 1.8), (1.8, 1.7)])
def test_noise_takes_the_mean_gain_in_either_order(gains):
    outputs = np.random.default_rng(6).normal(0, 0.5e-3, 20000)
    expected = np.std(outputs) / 1.75
    assert model_record.noise_at_fd(outputs, *gains) == pytest.approx(expected)


def test_dynamic_range_of_a_known_noise():
    assert model_record.dynamic_range_db(0.8, 800e-6) == pytest.approx(60.0)
    assert model_record.dynamic_range_db(0.8, 1600e-6) == pytest.approx(60.0 - 20 * np.log10(2))


@pytest.mark.parametrize("outputs, gains", [
    (np.zeros(50), (1.75, 1.75)),
    (np.append(np.zeros(500), np.nan), (1.75, 1.75)),
    (np.zeros(500), (1.75, 0.0)),
])
def test_noise_refuses_too_few_or_garbled_reads(outputs, gains):
    with pytest.raises(ValueError):
        model_record.noise_at_fd(outputs, *gains)


# Ripple sine fit

READ_TIMES = np.arange(1000) * 5e-6


def test_sine_amplitude_in_noise():
    values = 1.0 + 2e-6 * np.sin(2 * np.pi * 1e3 * READ_TIMES + 0.4)
    values += np.random.default_rng(7).normal(0, 0.5e-6, READ_TIMES.size)
    assert model_record.sine_amplitude(READ_TIMES, values, 1e3) == pytest.approx(2e-6, rel=0.03)


def test_sine_amplitude_doubles_and_ignores_sign_and_phase():
    values = -4e-6 * np.cos(2 * np.pi * 1e3 * READ_TIMES + 1.0)
    assert model_record.sine_amplitude(READ_TIMES, values, 1e3) == pytest.approx(4e-6, rel=1e-6)


def test_sine_fit_leaves_out_other_frequencies():
    values = 2e-6 * np.sin(2 * np.pi * 3e3 * READ_TIMES)
    assert model_record.sine_amplitude(READ_TIMES, values, 1e3) < 0.02e-6


@pytest.mark.parametrize("times, frequency", [
    (READ_TIMES[:100], 1e3),
    (READ_TIMES, 1e5),
    (np.append(READ_TIMES[:-1], np.nan), 1e3),
])
def test_sine_fit_refuses_a_short_or_garbled_series(times, frequency):
    with pytest.raises(ValueError):
        model_record.sine_amplitude(times, np.sin(2 * np.pi * 1e3 * np.nan_to_num(times)), frequency)


# Settling fit

STEP_TIME = np.linspace(0, 3e-6, 6001)


@pytest.mark.parametrize("tau, slew", [(70e-9, 5e6), (140e-9, 5e6), (70e-9, 10e6)])
def test_settling_fit_of_a_known_step(tau, slew):
    signal = settling.slewed_step(STEP_TIME, 1.02e-6, 0.8, 2.2, tau, slew)
    fit = settling.fit_slew_tau(STEP_TIME, signal, 1e-6, 2.9e-6)
    assert fit["tau"] == pytest.approx(tau, rel=0.01)
    assert fit["slew"] == pytest.approx(slew, rel=0.01)
    assert fit["delay"] == pytest.approx(20e-9, abs=1e-9)


def test_settling_fit_of_a_falling_step():
    signal = settling.slewed_step(STEP_TIME, 1e-6, 2.2, 0.8, 70e-9, 5e6)
    fit = settling.fit_slew_tau(STEP_TIME, signal, 1e-6, 2.9e-6)
    assert fit["tau"] == pytest.approx(70e-9, rel=0.01)
    assert fit["slew"] == pytest.approx(5e6, rel=0.01)


def test_slewed_step_joins_its_two_phases():
    time = np.array([0, 210e-9 - 1e-12, 210e-9 + 1e-12])
    signal = settling.slewed_step(time, 0, 0.8, 2.2, 70e-9, 5e6)
    assert signal[1] == pytest.approx(signal[2], abs=1e-4)
    assert signal[1] == pytest.approx(2.2 - 5e6 * 70e-9, abs=1e-4)


@pytest.mark.parametrize("signal, window", [
    (np.full(STEP_TIME.size, 0.8), (1e-6, 2.9e-6)),
    (np.where(STEP_TIME > 2e-6, np.nan, 0.8), (1e-6, 2.9e-6)),
    (settling.slewed_step(STEP_TIME, 1e-6, 0.8, 2.2, 70e-9, 5e6), (1e-6, 4e-6)),
    (settling.slewed_step(STEP_TIME, 1e-6, 0.8, 2.2, 700e-9, 5e6), (1e-6, 1.5e-6)),
])
def test_settling_fit_refuses_a_flat_garbled_or_short_record(signal, window):
    with pytest.raises(ValueError):
        settling.fit_slew_tau(STEP_TIME, signal, *window)


# Full-scale agreement

def test_fs_error_of_known_outputs():
    assert model_record.fs_error_pct(1.414, 1.4) == pytest.approx(1.0)
    assert model_record.fs_error_pct(1.386, 1.4) == pytest.approx(1.0)
    assert model_record.fs_error_pct(2.8, 1.4) == pytest.approx(100.0)
    assert model_record.fs_error_pct(-1.4, 1.4) == pytest.approx(200.0)


@pytest.mark.parametrize("model, transistor", [(1.4, 0.0), (np.nan, 1.4), (1.4, np.inf)])
def test_fs_error_refuses_a_missing_output(model, transistor):
    with pytest.raises(ValueError):
        model_record.fs_error_pct(model, transistor)


# Model records

def test_record_of_known_reads():
    record = model_record.read(CASES / "record.txt")
    assert record["cal"]["index"].size == 4
    step_a, step_b = model_record.steps(record["read"])
    assert step_a - step_b == pytest.approx([1.4, 0.0, -1.4])
    assert list(record["read"]["half"]) == [0, 0, 1]


@pytest.mark.parametrize("edit", [
    lambda lines: lines[:-1],
    lambda lines: lines[1:],
    lambda lines: lines[:5] + lines[6:],
    lambda lines: [line.replace("2.205000000e+00", "2.2O5") for line in lines],
    lambda lines: [line.replace("2.205000000e+00", "nan") for line in lines],
    lambda lines: [line.replace(" 7.970000000e-01\n", "\n", 1) if line.startswith("read 1") else line for line in lines],
    lambda lines: [line.replace("end 4 3 3", "end 4 4 3") for line in lines],
    lambda lines: [line.replace("end 4 3 3", "end 4 3") for line in lines],
    lambda lines: [line for line in lines if not line.startswith("early 1")],
    lambda lines: [line.replace("read 2 90.3000 32", "read 2 90.3000 64") for line in lines],
    lambda lines: [line.replace("read 2 90.3000 32 1", "read 2 90.3000 32 2") for line in lines],
    lambda lines: [line.replace("read 2 90.3000 32 1", "read 2 90.3000 32.5 1") for line in lines],
    lambda lines: lines + ["read 3 95.3 32 0 0 0.8 0.8 0.8 0.8\n"],
])
def test_record_refuses_a_garbled_or_cut_record(tmp_path, edit):
    lines = (CASES / "record.txt").read_text().splitlines(keepends=True)
    path = tmp_path / "record.txt"
    path.write_text("".join(edit(lines)))
    with pytest.raises(records.RecordError):
        model_record.read(path)


def test_record_refuses_a_missing_file(tmp_path):
    with pytest.raises(records.RecordError):
        model_record.read(tmp_path / "absent.txt")


# Block-run figures of the bench

def pixel_log(folder, c_fd=8e-15, follower=0.85, dark=0.03, rows=None, bow=0.0):
    charge = model_decks.full_scale_charge()
    lines = []
    for level in model_decks.PIXEL_CHARGES:
        linear = level * charge / c_fd
        fd = dark + linear * (1 + bow * linear)
        lines.append(f"point {level:g} 2.53 {2.53 - fd:.9g} 2.53 {2.53 - fd:.9g} 1.85 {1.85 - follower * fd:.9g} "
                     f"1.85 {1.85 - follower * fd:.9g}")
    (folder / "pixel.log").write_text("\n".join(lines[:rows]) + "\n")


def test_pixel_figures_of_a_known_sweep(tmp_path):
    pixel_log(tmp_path)
    result = bench_model.pixel_figures(tmp_path, model_decks.full_scale_charge())
    assert result["c_fd_a"] == pytest.approx(8e-15)
    assert result["follower_b"] == pytest.approx(0.85)
    assert result["fd_dark_a"] == pytest.approx(0.03)


def test_pixel_figures_follow_the_capacitance(tmp_path):
    pixel_log(tmp_path, c_fd=16e-15)
    assert bench_model.pixel_figures(tmp_path, model_decks.full_scale_charge())["c_fd_a"] == pytest.approx(16e-15)


@pytest.mark.parametrize("bow", [-0.04, 0.04])
def test_pixel_figures_fit_the_bow_up_to_half_scale(tmp_path, bow):
    print("model bench: the FD bow is fitted below half scale and keeps its sign")
    pixel_log(tmp_path, bow=bow)
    result = bench_model.pixel_figures(tmp_path, model_decks.full_scale_charge())
    assert result["c_fd_a"] == pytest.approx(8e-15, rel=1e-6)
    assert result["fd_bow_a"] == pytest.approx(bow, rel=1e-4)
    assert result["pixel_fs_error_a_pct"] == pytest.approx(0.0, abs=1e-6)


def test_pixel_full_scale_point_stays_out_of_the_fit(tmp_path):
    print("model bench: a bent full-scale point moves the pixel's own error, not its capacitance")
    pixel_log(tmp_path)
    lines = (tmp_path / "pixel.log").read_text().splitlines()
    fields = lines[-1].split()
    fields[2] = f"{float(fields[2]) + 0.008:.9g}"
    (tmp_path / "pixel.log").write_text("\n".join(lines[:-1] + [" ".join(fields)]) + "\n")
    result = bench_model.pixel_figures(tmp_path, model_decks.full_scale_charge())
    assert result["c_fd_a"] == pytest.approx(8e-15, rel=1e-6)
    assert result["pixel_fs_error_a_pct"] < -0.5


@pytest.mark.parametrize("c_fd, rows", [(8e-15, 4), (-8e-15, None)])
def test_pixel_figures_refuse_a_short_or_rising_sweep(tmp_path, c_fd, rows):
    pixel_log(tmp_path, c_fd=c_fd, rows=rows)
    with pytest.raises(bench_model.BenchError):
        bench_model.pixel_figures(tmp_path, model_decks.full_scale_charge())


def core_logs(folder, trim_step=0.001, column_step=0.18, half=0.53):
    gains = {code: 2.03 * (1 + trim_step * (code - 32)) for code in (0, 32, 63)}
    gains["32h"] = 2.03 * (1 + trim_step * half)
    for code, gain in gains.items():
        out = gain * column_step
        (folder / f"core_code{code}.log").write_text(
            f"point {str(code).rstrip('h')} 0.807 {0.807 + out:.9g} 0.806 {0.806 + 2.03 * column_step:.9g} 1.855 {1.855 - column_step:.9g} "
            f"1.855 {1.855 - column_step:.9g} 0.799 {0.799 + 0.9 * out:.9g} 0.799 0.96\n")


def test_core_figures_of_known_gains(tmp_path):
    core_logs(tmp_path)
    result = bench_model.core_figures(tmp_path)
    assert result["cds_a"] == pytest.approx(2.03)
    assert result["trim_step"] == pytest.approx(0.001)
    assert result["half_step"] == pytest.approx(0.00053, rel=1e-4)
    assert result["offset_a"] == pytest.approx(0.007)
    assert result["offset_b"] == pytest.approx(0.006)


def test_core_trim_step_keeps_its_sign(tmp_path):
    core_logs(tmp_path, trim_step=-0.002)
    assert bench_model.core_figures(tmp_path)["trim_step"] == pytest.approx(-0.002)


@pytest.mark.parametrize("half", [0.0, 1.2, -0.5])
def test_core_refuses_a_half_step_that_is_not_part_of_a_step(tmp_path, half):
    core_logs(tmp_path, half=half)
    with pytest.raises(bench_model.BenchError, match="half step"):
        bench_model.core_figures(tmp_path)


def test_core_figures_refuse_a_rising_column_or_a_missing_code(tmp_path):
    core_logs(tmp_path, column_step=-0.18)
    with pytest.raises(bench_model.BenchError):
        bench_model.core_figures(tmp_path)
    core_logs(tmp_path)
    (tmp_path / "core_code63.log").unlink()
    with pytest.raises(bench_model.BenchError):
        bench_model.core_figures(tmp_path)


def test_vpixel_figures_of_known_transfers(tmp_path):
    gains = {"a": 1.74, "b": 1.75}
    lines = []
    for hold, transfer in ((0, 1.0), (1, 0.24)):
        for size in (0, -0.02):
            moved = {port: -transfer * gains[port] * size for port in "ab"}
            lines.append(f"point {hold} {size} 0.807 {0.8071 + moved['a']:.9g} 0.806 {0.8061 + moved['b']:.9g}")
    (tmp_path / "vpixel.log").write_text("\n".join(lines) + "\n")
    result = bench_model.vpixel_figures(tmp_path, gains)
    assert result["vpix_reset_a"] == pytest.approx(1.0)
    assert result["vpix_hold_b"] == pytest.approx(0.24)
    (tmp_path / "vpixel.log").write_text("\n".join(lines[:3]) + "\n")
    with pytest.raises(bench_model.BenchError):
        bench_model.vpixel_figures(tmp_path, gains)


# The model under its controller in Icarus

@pytest.fixture(scope="module")
def compiled(tmp_path_factory):
    return model_runs.compile_model(tmp_path_factory.mktemp("model"))


@pytest.mark.parametrize("gain_error, code", [(0.0, 32), (0.01, 22), (-0.01, 42)])
def test_model_trims_and_reads_full_scale(compiled, gain_error, code):
    values = model_runs.read_parameters(CASES / "parameters.txt")
    values["gain_a"] *= 1 + gain_error
    parameters = compiled.parent / f"parameters{gain_error:g}.txt"
    model_runs.write_parameters(parameters, values)
    charge = model_decks.full_scale_charge()
    reads = model_runs.run(compiled, f"trim{gain_error:g}", parameters, 2, 1, charges=[(charge, 0.0), (0.0, charge)])["read"]
    assert reads["code"][0] == pytest.approx(code, abs=1)
    step_a, step_b = model_record.steps(reads)
    gain_a, gain_b = model_runs.port_gains(values, int(reads["code"][0]), int(reads["half"][0]))
    assert step_a[0] - step_b[0] == pytest.approx(gain_a * charge / 8e-15, rel=1e-4)
    assert step_a[1] - step_b[1] == pytest.approx(-gain_b * charge / 8e-15, rel=1e-4)


def test_model_refuses_a_cut_parameter_file(compiled):
    print("model: a file without its Lorentzian, trim-step and hold-transfer lines must fail")
    with pytest.raises(model_runs.ModelError):
        model_runs.run(compiled, "cut", CASES / "parameters_cut.txt", 2, 1)


@pytest.mark.parametrize("edit", [
    lambda text: text.replace("lorentz_count 1", "lorentz_count 2"),
    lambda text: text.replace("lorentz_count 1", "lorentz_count 0"),
    lambda text: text.replace("lorentz_count 1", "lorentz_count 1.5"),
    lambda text: text.replace("lorentz_tau_b_0 1e-6\n", ""),
    lambda text: text + "lorentz_rms_a_1 50e-6\nlorentz_tau_a_1 1e-5\nlorentz_rms_b_1 50e-6\nlorentz_tau_b_1 1e-5\n",
    lambda text: text + "gain_b 1.75\n",
    lambda text: text.replace("tau_fd_b 100e-9\n", ""),
    lambda text: text.replace("half_step_a 0.0005\n", ""),
])
def test_model_wants_every_parameter_once(compiled, edit, tmp_path):
    print("model: a missing, repeated or uncounted parameter must fail")
    parameters = tmp_path / "edited.txt"
    parameters.write_text(edit((CASES / "parameters.txt").read_text()))
    with pytest.raises(model_runs.ModelError):
        model_runs.run(compiled, "edited", parameters, 2, 1)


def test_model_refuses_a_garbled_parameter_file(compiled):
    parameters = compiled.parent / "garbled.txt"
    parameters.write_text((CASES / "parameters.txt").read_text().replace("gain_a 1.75", "gain_a 1,75"))
    with pytest.raises(model_runs.ModelError):
        model_runs.run(compiled, "garbled", parameters, 2, 1)


# Comparator figures

def comparator_record(slope=2e9, latch=True, clocks=1):
    time = np.linspace(0, 40e-9, 4001)
    clock = np.where(time > 10e-9, 3.3, 0.0)
    if clocks == 2:
        clock = np.where(time > 30e-9, 0.0, clock) + np.where(time > 35e-9, 3.3, 0.0)
    falling = np.clip(time - 11e-9, 0, None) * slope
    mean = 3.3 + np.where(time < 11e-9, 0.05 * np.sin(np.pi * np.clip(time - 10e-9, 0, 1e-9) / 1e-9), 0) - falling
    return {"time": time, "v(vdda)": np.full(time.size, 3.3), "v(cmpclk)": clock,
            "v(xcmp.integm)": np.clip(mean, 0, None), "v(xcmp.integp)": np.clip(mean, 0, None),
            "latch_vth": np.full(time.size, 1.0 if latch else 9.0), "v(xcmp.tail)": np.full(time.size, 0.05),
            "v(cmpp)": np.full(time.size, 1.35)}


def test_integration_window_of_a_known_fall():
    window = bench_model.integration_window(comparator_record())
    assert window["t_int"] == pytest.approx(0.5e-9, rel=0.01)
    assert window["input"] == pytest.approx(1.35)


def test_integration_window_follows_the_slope():
    assert bench_model.integration_window(comparator_record(slope=1e9))["t_int"] == pytest.approx(1e-9, rel=0.01)


@pytest.mark.parametrize("record", [comparator_record(latch=False), comparator_record(clocks=2)])
def test_integration_window_refuses_a_comparison_that_never_latches_or_fires_twice(record):
    with pytest.raises(bench_model.BenchError):
        bench_model.integration_window(record)


def pair_noise(folder, density):
    frequency = np.logspace(6, 10, 41)
    (folder / "pair_noise.dat").write_text(" frequency inoise_spectrum\n"
                                           + "".join(f" {value:.6e} {density:.6e}\n" for value in frequency))


@pytest.mark.parametrize("density, t_int, sigma", [(10e-9, 1e-9, 316.2e-6), (20e-9, 1e-9, 632.5e-6), (10e-9, 4e-9, 158.1e-6)])
def test_strongarm_noise_of_a_known_density(tmp_path, density, t_int, sigma):
    pair_noise(tmp_path, density)
    result = bench_model.strongarm_noise(tmp_path, "pair_gm = 8.8e-05\n", {"t_int": t_int})
    assert result["sigma_sa"] == pytest.approx(sigma, rel=1e-3)


def test_strongarm_noise_refuses_a_missing_spectrum(tmp_path):
    with pytest.raises(records.RecordError):
        bench_model.strongarm_noise(tmp_path, "pair_gm = 8.8e-05\n", {"t_int": 1e-9})


COMPARATOR = """.subckt cmp_sa inp inn clk cmp vdda vddl vss
XMtail tail clk vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=2 as=2 pd=9 ps=9
{pair}
.ends
"""
HALVES = """XMinp1 integm inp tail vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=2 as=2 pd=9 ps=9
XMinp2 integm inp tail vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=2 as=2 pd=9 ps=9
XMinn1 integp inn tail vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=2 as=2 pd=9 ps=9"""


EXTRACTED = """X4 tail inp integm vss sky130_fd_pr__nfet_g5v0d10v5 ad=2 pd=9 as=2 ps=9 w=4 l=4
X9 integm inp tail vss sky130_fd_pr__nfet_g5v0d10v5 ad=2 pd=9 as=2 ps=9 w=4 l=4
X2 integp inn tail vss sky130_fd_pr__nfet_g5v0d10v5 ad=2 pd=9 as=2 ps=9 w=4 l=4"""


@pytest.mark.parametrize("pair", [HALVES, EXTRACTED,
                                  "XMinp integm inp tail vss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=4 ad=4 as=4 pd=18 ps=18"])
def test_input_device_joins_the_halves(tmp_path, pair):
    print("model bench: the comparator's input device is the sum of its drawn halves")
    (tmp_path / "cmp_sa.spice").write_text(COMPARATOR.format(pair=pair))
    line = bench_model.input_device(tmp_path / "cmp_sa.spice").split()
    assert line[:6] == ["Xpair", "d", "g", "s", "0", "sky130_fd_pr__nfet_g5v0d10v5"]
    assert dict(field.split("=") for field in line[6:]) == {"w": "8", "l": "4", "ad": "4", "as": "4", "pd": "18", "ps": "18"}


@pytest.mark.parametrize("pair", ["", HALVES.replace("w=4 l=4 ad=2", "w=4 l=2 ad=2", 1), HALVES.replace("w=4", "w=4u", 1)])
def test_input_device_refuses_a_missing_or_unequal_pair(tmp_path, pair):
    print("model bench: an input device that is missing or drawn of unequal parts must fail")
    (tmp_path / "cmp_sa.spice").write_text(COMPARATOR.format(pair=pair))
    with pytest.raises(bench_model.BenchError):
        bench_model.input_device(tmp_path / "cmp_sa.spice")


LATCH = """.subckt cmp_sa inp inn clk cmp vdda vddl vss
X7 outm outp integm vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2
X8 integp outm outp vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2
{extra}
.ends
"""


def test_latch_probe_finds_the_device_by_its_nets(tmp_path):
    (tmp_path / "cmp_sa.spice").write_text(LATCH.format(extra=""))
    assert model_decks.latch_probe(tmp_path / "cmp_sa.spice") == "@m.xcmp.x7.msky130_fd_pr__nfet_g5v0d10v5[vth]"


@pytest.mark.parametrize("extra", ["X9 outm outp integm vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2",
                                   "X9 integm outp outm vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=2"])
def test_latch_probe_refuses_two_devices(tmp_path, extra):
    (tmp_path / "cmp_sa.spice").write_text(LATCH.format(extra=extra))
    with pytest.raises(netlist.NetlistError):
        model_decks.latch_probe(tmp_path / "cmp_sa.spice")


def test_latch_probe_refuses_a_missing_latch(tmp_path):
    (tmp_path / "cmp_sa.spice").write_text(LATCH.format(extra="").replace("X7 outm outp integm", "X7 outm outp vss"))
    with pytest.raises(netlist.NetlistError):
        model_decks.latch_probe(tmp_path / "cmp_sa.spice")


def calibration_log(folder, admittance=True):
    text = "step 0.807 1.507 0.806 1.506 0.799 1.436 0.799 1.429\n"
    if admittance:
        text += "admittance_p_s = 2.92676E-06\nadmittance_n_s = 3.2E-06\n"
    (folder / "calibration.log").write_text(text)
    return text


def test_calibration_figures_of_a_known_cycle(tmp_path):
    text = calibration_log(tmp_path)
    result = bench_model.calibration_figures(tmp_path, text, {"t_int": 1e-9}, {"a": 1.75, "b": 1.75})
    assert result["cmp_coupling"] == pytest.approx(0.905)
    assert result["c_cmp_p"] == pytest.approx(465.8e-15, rel=1e-3)
    assert result["vpix_cal_a"] == pytest.approx(1.0)


def test_calibration_figures_refuse_a_missing_admittance(tmp_path):
    text = calibration_log(tmp_path, admittance=False)
    with pytest.raises(bench_model.BenchError):
        bench_model.calibration_figures(tmp_path, text, {"t_int": 1e-9}, {"a": 1.75, "b": 1.75})


def test_noise_deck_takes_the_noise_bench_analyses(tmp_path):
    print("model decks: the hold noise deck runs the noise bench's own .control block")
    deck = model_decks.noise("header.spice", "netlist.spice")
    assert "noise v(outa, outb) Vnin dec 20 1 1g 1" in deck
    assert deck.count("set num_threads=1") == 1
    print("model decks: a deck without a .control block must fail")
    plain = tmp_path / "plain.sp"
    plain.write_text("Title\nR1 a 0 1k\n.end\n")
    with pytest.raises(ValueError):
        model_decks.control_of(plain)


# Transfer and agreement figures

TRANSFER_TIME = np.arange(0, 5.0e-6, 1e-9)


def fd_record(step, kick, tail, tau):
    final = 2.5 - step
    fd = np.where(TRANSFER_TIME < model_decks.READ_TX, 2.5, final + kick)
    after = TRANSFER_TIME >= model_decks.READ_TX_END
    fd[after] = final + tail * np.exp(-(TRANSFER_TIME[after] - model_decks.READ_TX_END) / tau)
    return fd


def test_fd_transfer_of_a_known_read():
    print("model bench: kick, tail and tail time constant of a known FD record")
    found = bench_model.fd_transfer(TRANSFER_TIME, fd_record(0.4, 0.12, 0.075, 100e-9))
    assert found["kick"] == pytest.approx(0.12, rel=1e-3)
    assert found["tail"] == pytest.approx(0.075, rel=1e-3)
    assert found["tau"] == pytest.approx(100e-9, rel=1e-3)
    assert found["step"] == pytest.approx(0.4, rel=1e-3)
    assert bench_model.fd_transfer(TRANSFER_TIME, fd_record(0.4, 0.12, 0.075, 200e-9))["tau"] == pytest.approx(200e-9, rel=1e-3)


def test_fd_transfer_refuses_a_tail_from_below():
    with pytest.raises(bench_model.BenchError):
        bench_model.fd_transfer(TRANSFER_TIME, fd_record(0.4, 0.12, -0.075, 100e-9))


def column_record(rate):
    """A column that falls at a given rate for 50 ns after TX falls, and holds before and after."""
    fall = np.clip(TRANSFER_TIME - model_decks.READ_TX_END, 0, 50e-9)
    return 1.6 - rate * fall


@pytest.mark.parametrize("rate", [2e6, 5e6])
def test_column_fall_of_a_known_ramp(rate):
    print("model bench: the column's fastest fall after TX falls")
    assert bench_model.column_fall(TRANSFER_TIME, column_record(rate)) == pytest.approx(rate, rel=1e-3)


def test_column_fall_refuses_a_column_that_does_not_fall():
    with pytest.raises(bench_model.BenchError):
        bench_model.column_fall(TRANSFER_TIME, column_record(-2e6))


def test_transfer_figures_of_known_laws(tmp_path):
    print("model bench: excess laws from a dark and a half-scale read of each port")
    half = {"a": fd_record(0.44, 0.12, 0.075, 100e-9), "b": fd_record(0.03, 0.07, 0.045, 70e-9)}
    columns = {"a": column_record(2e6), "b": column_record(3e6)}
    for name, (first, second) in (("transfer_a", ("a", "b")), ("transfer_b", ("b", "a"))):
        text = " time v(xpixa.fd) v(xpixb.fd) v(cola) v(colb)\n" + "".join(
            f" {moment:.6e} {one:.9e} {two:.9e} {three:.9e} {four:.9e}\n"
            for moment, one, two, three, four in zip(TRANSFER_TIME, half[first], half[second], columns[first], columns[second]))
        (tmp_path / f"{name}.dat").write_text(text)
    result = bench_model.transfer_figures(tmp_path)
    assert result["col_fall_a"] == pytest.approx(2e6, rel=1e-3)
    assert result["col_fall_b"] == pytest.approx(2e6, rel=1e-3)
    assert result["tx_kick_a"] == pytest.approx(0.07, rel=1e-3)
    assert result["tx_kick_gain_a"] == pytest.approx(0.05 / 0.41, rel=1e-3)
    assert result["fd_tail_gain_b"] == pytest.approx(0.03 / 0.41, rel=1e-3)
    assert result["tau_fd_a"] == pytest.approx(100e-9, rel=1e-3)


def test_transistor_read_takes_the_difference_in_order():
    point = np.array([0.8, 2.2, 0.8, 0.81, 2.5, 1.7, 2.5, 2.47, 2.15, 0.79])
    found = bench_model.transistor_read(None, point)
    assert found["post"] == pytest.approx(1.39)
    assert found["early"] == pytest.approx(1.36)


@pytest.mark.parametrize("first, second, expected", [(0.241, 0.239, 0.00833333), (0.239, 0.241, -0.00833333)])
def test_relative_difference_keeps_its_sign(first, second, expected):
    assert model_record.relative_difference(first, second) == pytest.approx(expected, rel=1e-5)


def test_relative_difference_refuses_a_garbled_transfer():
    with pytest.raises(ValueError):
        model_record.relative_difference(np.nan, 0.24)


def test_mismatch_header_switches_the_kit_mismatch_on():
    print("model bench: the mismatch header keeps everything but the switch and the seed")
    text = ".param MC_MM_SWITCH=0\n.include models.spice\n.option seed=1 \n.temp 27\n"
    made = bench_model.mismatch_header(text, 4)
    assert ".param MC_MM_SWITCH=1" in made and ".option seed=4" in made and ".temp 27" in made
    sampled = made.replace(".option seed=4", ".option seed=9")
    assert bench_model.mismatch_header(sampled, 4) == sampled
    with pytest.raises(bench_model.BenchError):
        bench_model.mismatch_header(".include models.spice\n", 4)


def test_model_early_sample_follows_the_tail(compiled):
    print("model: the early sample lies between the pre level and the final level, and later with a longer tail")
    values = model_runs.read_parameters(CASES / "parameters.txt")
    charge = model_decks.full_scale_charge()
    early = {}
    for tau in (100e-9, 300e-9):
        parameters = compiled.parent / f"parameters_tail{tau:g}.txt"
        model_runs.write_parameters(parameters, values | {"tau_fd_a": tau, "tau_fd_b": tau})
        record = model_runs.run(compiled, f"tail{tau:g}", parameters, 1, 1, charges=[(charge, 0.0)], code=32, early=240e-9)
        assert record["read"]["code"][0] == 32
        early_a, _ = model_record.steps(record["early"])
        post_a, _ = model_record.steps(record["read"])
        early[tau] = early_a[0] / post_a[0]
    assert 0.5 < early[300e-9] < early[100e-9] < 1.0

# Measurement tests

import numpy as np
import pytest

from yarix import bench_channel, bench_core, bench_noise, lag, linearity, mismatch, netlist, noise, records, settling, tracking


# Linearity

def test_inl_of_a_straight_line_is_zero():
    x = np.linspace(0, 0.8, 9)
    assert linearity.inl_pct(x, 2.06 * x + 0.8) == pytest.approx(0, abs=1e-9)


def test_fit_keeps_gain_and_sign():
    x = np.linspace(0, 0.8, 9)
    assert linearity.fit_line(x, -2 * x + 1) == pytest.approx((-2, 1))
    assert linearity.fit_line(x, 4 * x + 1)[0] == pytest.approx(4)


@pytest.mark.parametrize("bumps", [(0.004, -0.010), (-0.010, 0.004)])
def test_inl_takes_the_larger_deviation_in_either_order(bumps):
    x = np.linspace(0, 1, 11)
    y = x.copy()
    y[3] += bumps[0]
    y[7] += bumps[1]
    slope, offset = np.polyfit(x, y, 1)
    worst = np.max(np.abs(y - slope * x - offset)) / np.ptp(y) * 100
    assert linearity.inl_pct(x, y) == pytest.approx(worst)
    assert 0.8 < linearity.inl_pct(x, y) < 1.1


def test_inl_doubles_with_a_doubled_bow():
    x = np.linspace(0, 1, 21)
    single = linearity.inl_pct(x, x + 0.01 * x ** 2)
    double = linearity.inl_pct(x, x + 0.02 * x ** 2)
    assert double == pytest.approx(2 * single, rel=0.03)


def test_inl_refuses_too_few_points_and_a_flat_output():
    with pytest.raises(ValueError):
        linearity.inl_pct([0, 1], [0, 1])
    with pytest.raises(ValueError):
        linearity.inl_pct([0, 0.5, 1], [1, 1, 1])


# Settling

def exponential_step(tau=70e-9, start=1e-6, step=1.0):
    time = np.linspace(0, 4e-6, 40001)
    signal = np.where(time < start, 0, step * (1 - np.exp(-(time - start) / tau)))
    return time, signal


def test_settling_of_a_first_order_step():
    time, signal = exponential_step()
    assert settling.settle_time(time, signal, 1e-6, final=1.0) == pytest.approx(70e-9 * np.log(1e3), rel=0.01)


def test_settling_is_the_same_for_a_falling_step():
    time, signal = exponential_step(step=-0.5)
    assert settling.settle_time(time, signal, 1e-6, final=-0.5) == pytest.approx(70e-9 * np.log(1e3), rel=0.01)


def test_settling_scales_with_the_time_constant():
    time, signal = exponential_step(tau=140e-9)
    assert settling.settle_time(time, signal, 1e-6, final=1.0) == pytest.approx(2 * 70e-9 * np.log(1e3), rel=0.01)


def test_settling_counts_from_the_given_start():
    time, signal = exponential_step()
    early = settling.settle_time(time, signal, 0.5e-6, final=1.0)
    assert early == pytest.approx(0.5e-6 + 70e-9 * np.log(1e3), rel=0.01)


def test_settling_takes_the_last_excursion():
    time, signal = exponential_step()
    signal = signal + np.where((time > 2.0e-6) & (time < 2.1e-6), 0.01, 0)
    assert settling.settle_time(time, signal, 1e-6, final=1.0) == pytest.approx(1.1e-6, abs=1e-9)


def test_settling_refuses_a_record_that_never_settles():
    time = np.linspace(0, 1e-6, 101)
    with pytest.raises(ValueError):
        settling.settle_time(time, time * 1e6, 0.1e-6, final=2.0)


# Gain mismatch

def test_mismatch_sign_follows_the_larger_port():
    assert mismatch.gain_mismatch_pct(0.7014, 0.7) == pytest.approx(0.2)
    assert mismatch.gain_mismatch_pct(0.7, 0.7014) == pytest.approx(-0.19960, rel=1e-3)


def test_mismatch_refuses_opposite_steps():
    with pytest.raises(ValueError):
        mismatch.gain_mismatch_pct(0.7, -0.7)
    with pytest.raises(ValueError):
        mismatch.gain_mismatch_pct(0.7, 0)


# Tracking

def test_tracking_of_an_exact_line_is_zero():
    charge = np.array([-3, -1, 2, 4.0])
    assert tracking.track_error_pct(charge, 0.2 * charge) == pytest.approx(0, abs=1e-12)


@pytest.mark.parametrize("errors", [(0.01, -0.03), (-0.03, 0.01)])
def test_tracking_takes_the_worst_read_in_either_order(errors):
    charge = np.array([-4.0, -2, 2, 4])
    output = 0.2 * charge
    output[1] += errors[0]
    output[2] += errors[1]
    slope = np.dot(charge, output) / np.dot(charge, charge)
    expected = np.max(np.abs(output - slope * charge)) / (slope * 4) * 100
    assert tracking.track_error_pct(charge, output) == pytest.approx(expected)
    assert 3 < expected < 4


def test_tracking_of_a_swapped_sign_is_a_full_miss():
    charge = np.array([-3, -1, 2, 4.0])
    assert tracking.track_error_pct(charge, -0.2 * charge) == 100


def test_tracking_full_scale_follows_the_gain():
    charge = np.array([-4.0, -2, 2, 4])
    output = 0.2 * charge + np.array([0, 0.02, 0, 0])
    halved = tracking.track_error_pct(charge, 2 * output)
    assert halved == pytest.approx(tracking.track_error_pct(charge, output))



# Lag

def test_lag_of_a_known_read():
    assert lag.lag_pct((1.42, 0.02), (0.034, 0.020)) == pytest.approx(1.0)
    assert lag.lag_pct((1.42, 0.02), (0.020, 0.020)) == pytest.approx(0, abs=1e-12)


def test_lag_doubles_with_twice_the_residue():
    assert lag.lag_pct((1.42, 0.02), (0.048, 0.020)) == pytest.approx(2 * lag.lag_pct((1.42, 0.02), (0.034, 0.020)))


def test_lag_keeps_its_sign():
    assert lag.lag_pct((1.42, 0.02), (0.006, 0.020)) == pytest.approx(-1.0)


def test_lag_refuses_swapped_ports():
    with pytest.raises(ValueError):
        lag.lag_pct((0.02, 1.40), (0.020, 0.034))


# Whole-channel record

def channel_record(lag_charge=(1.0, 0.0, 0.0, 0.0), residue=0.0138, final_a=0.7, half=False):
    """A record of the channel bench: calibration, six tracked reads and two lag reads."""
    qfs, gain = 6.4e-15, 1.4 / 6.4e-15
    pairs = [(0.95, 0.05), (0.05, 0.95), (0.70, 0.40), (0.40, 0.70), (0.55, 0.0), (0.0, 0.55),
             lag_charge[:2], lag_charge[2:]]
    time = np.arange(0, 120e-6, 10e-9)
    record = {name: np.zeros(time.size) for name in bench_channel.TRIM_BITS + [bench_channel.HALF_BIT,
              "v(outa)", "v(outb)", "v(sample)", "v(cal)", "v(clip)", "i(vlighta)", "i(vlightb)"]}
    record["time"] = time
    record["v(trima5)"][:] = 1.8
    if half:
        record[bench_channel.HALF_BIT][:] = 1.8
    record["v(cal)"][time < 78e-6] = 1.8
    for name in bench_channel.SUPPLIES:
        record[f"i({name})"] = np.full(time.size, -10e-6)
    for name in bench_channel.SUPPLY_NODES.values():
        record[name] = np.full(time.size, 3.3)

    # Calibration: steps of 0.7 V on both ports at mid code, then port A's own at the final code
    for cycle, (step_a, step_b) in enumerate(((0.7, 0.7), (0.0, 0.0), (final_a, 0.7), (0.0, 0.0))):
        start = 10e-6 + cycle * 4e-6
        record["v(sample)"][(time >= start) & (time < start + 50e-9)] = 1.8
        record["v(sample)"][(time >= start + 2e-6) & (time < start + 2.05e-6)] = 1.8
        for name, step in (("v(outa)", step_a), ("v(outb)", step_b)):
            record[name][(time >= start + 1e-6) & (time < start + 3e-6)] = step

    # Reads: light, then a step that carries the previous read's residue on port A
    previous = 0.0
    for index, (charge_a, charge_b) in enumerate(pairs):
        start = 78.15e-6 + index * 5e-6
        light = (time >= start + 0.1e-6) & (time < start + 1.1e-6)
        record["i(vlighta)"][light] = charge_a * qfs / 1e-6
        record["i(vlightb)"][light] = charge_b * qfs / 1e-6
        for offset in (2.2e-6, 4.7e-6):
            record["v(sample)"][(time >= start + offset) & (time < start + offset + 50e-9)] = 1.8
        hold = (time >= start + 2.5e-6) & (time < start + 5e-6)
        record["v(outa)"][hold] = gain * qfs * (charge_a + residue * previous)
        record["v(outb)"][hold] = gain * qfs * charge_b
        previous = charge_a
    return record


def test_channel_figures_of_a_known_record():
    figures = bench_channel.figures(channel_record(), 1.8)
    assert figures["lag_pct"] == pytest.approx(1.38, rel=0.01)
    assert figures["trim_code"] == 32
    assert figures["clip"] == 0
    assert figures["mismatch_after_pct"] == pytest.approx(0, abs=1e-9)
    assert figures["read0_dq_fc"] == pytest.approx(5.76, rel=0.01)


@pytest.mark.parametrize("final_a, signed", [(0.7007, 0.1), (0.6993, -0.1)])
def test_channel_mismatch_keeps_its_sign(final_a, signed):
    figures = bench_channel.figures(channel_record(final_a=final_a), 1.8)
    assert figures["mismatch_after_signed_pct"] == pytest.approx(signed, rel=1e-3)
    assert figures["mismatch_after_pct"] == pytest.approx(abs(signed), rel=1e-3)
    assert figures["mismatch_before_signed_pct"] == pytest.approx(0, abs=1e-9)


def test_channel_counts_the_half_step():
    assert bench_channel.figures(channel_record(), 1.8)["trim_half_steps"] == 64
    figures = bench_channel.figures(channel_record(half=True), 1.8)
    assert figures["trim_half"] == 1
    assert figures["trim_half_steps"] == 65


def test_channel_refuses_a_record_without_the_half_step():
    record = channel_record()
    del record[bench_channel.HALF_BIT]
    with pytest.raises(KeyError):
        bench_channel.figures(record, 1.8)


def test_channel_lag_doubles_with_twice_the_residue():
    single = bench_channel.figures(channel_record(residue=0.01), 1.8)["lag_pct"]
    double = bench_channel.figures(channel_record(residue=0.02), 1.8)["lag_pct"]
    assert double == pytest.approx(2 * single, rel=0.01)


@pytest.mark.parametrize("lag_charge", [(0.0, 1.0, 0.0, 0.0), (1.0, 0.0, 0.3, 0.0), (1.0, 0.0, 0.0, 0.3)])
def test_channel_refuses_lag_reads_that_are_not_full_then_dark(lag_charge):
    with pytest.raises(records.RecordError):
        bench_channel.figures(channel_record(lag_charge), 1.8)


def test_channel_refuses_a_record_short_of_reads():
    record = channel_record()
    record["v(sample)"][record["time"] > 112e-6] = 0
    with pytest.raises(records.RecordError):
        bench_channel.figures(record, 1.8)

# Noise

def test_white_noise_integrates_to_its_bandwidth():
    frequency = np.linspace(1, 1e6 + 1, 100001)
    assert noise.integrated_rms(frequency, np.full(frequency.size, 1e-7)) == pytest.approx(1e-4, rel=1e-4)


def test_cds_doubles_white_noise_power():
    frequency = np.linspace(1, 1e8, 2000001)
    density = np.full(frequency.size, 1e-8)
    plain = noise.integrated_rms(frequency, density)
    sampled = noise.integrated_rms(frequency, density, interval=2.4e-6)
    assert sampled == pytest.approx(np.sqrt(2) * plain, rel=0.01)


def test_cds_removes_slow_noise():
    frequency = np.logspace(0, 3, 3001)
    density = np.full(frequency.size, 1e-6)
    sampled = noise.integrated_rms(frequency, density, interval=2.4e-6)
    assert sampled < 0.02 * noise.integrated_rms(frequency, density)


def test_ktc_of_one_picofarad():
    assert noise.sampled_ktc(1e-12, 27) == pytest.approx(64.4e-6, rel=0.01)
    assert noise.sampled_ktc(4e-12, 27) == pytest.approx(32.2e-6, rel=0.01)


def test_noise_refuses_a_garbled_spectrum():
    with pytest.raises(ValueError):
        noise.integrated_rms([1, 3, 2], [1e-8, 1e-8, 1e-8])
    with pytest.raises(ValueError):
        noise.integrated_rms([1, 2, 3], [1e-8, np.nan, 1e-8])


def test_sampled_difference_of_equal_transfers_is_cds():
    print("noise: equal transfers at both instants give the CDS transfer")
    frequency = np.logspace(0, 8, 321)
    density = 1e-7 * np.sqrt(1 + 1e4 / frequency)
    assert noise.sampled_difference(frequency, density, density, 2.7e-6) == pytest.approx(
        noise.integrated_rms(frequency, density, interval=2.7e-6), rel=1e-9)


def test_sampled_difference_keeps_the_unequal_low_frequency_part():
    print("noise: a slow source seen with gains 3 and 2 leaves gain 1")
    frequency = np.logspace(0, 3, 301)
    density = np.full(frequency.size, 1e-6)
    plain = noise.integrated_rms(frequency, density)
    assert noise.sampled_difference(frequency, 3 * density, 2 * density, 2.7e-6) == pytest.approx(plain, rel=0.01)
    assert noise.sampled_difference(frequency, 2 * density, 3 * density, 2.7e-6) == pytest.approx(plain, rel=0.01)


def test_sampled_difference_adds_fast_noise_in_power():
    print("noise: white noise far above 1/T adds in power from both instants")
    frequency = np.linspace(1e6, 1e8, 200001)
    density = np.full(frequency.size, 1e-8)
    expected = np.sqrt(5) * noise.integrated_rms(frequency, density)
    assert noise.sampled_difference(frequency, 2 * density, density, 2.7e-6) == pytest.approx(expected, rel=0.01)


@pytest.mark.parametrize("later, earlier", [([1e-8, np.nan, 1e-8], [1e-8] * 3), ([1e-8] * 3, [1e-8, -1e-8, 1e-8]),
                                            ([1e-8] * 3, [1e-8] * 2)])
def test_sampled_difference_refuses_a_garbled_spectrum(later, earlier):
    with pytest.raises(ValueError):
        noise.sampled_difference([1, 2, 3], later, earlier, 2.7e-6)


def test_noise_gain_of_a_known_ratio():
    print("noise: the median ratio over the band, not outside it")
    frequency = np.logspace(0, 8, 161)
    follower = 1e-7 * np.sqrt(1 + 1e3 / frequency)
    closed = np.where((frequency > 1e2) & (frequency < 1e5), 3.5, 1.0) * follower
    assert noise.noise_gain(frequency, closed, follower, 3e3, 3e4) == pytest.approx(3.5)
    assert noise.noise_gain(frequency, 2 * closed, follower, 3e3, 3e4) == pytest.approx(7.0)


def test_noise_gain_refuses_an_empty_band_or_a_zero_density():
    frequency = np.logspace(0, 8, 161)
    follower = np.full(frequency.size, 1e-7)
    with pytest.raises(ValueError):
        noise.noise_gain(frequency, follower, follower, 3e9, 3e10)
    with pytest.raises(ValueError):
        noise.noise_gain(frequency, follower, np.zeros(frequency.size), 3e3, 3e4)


CORE_WIRING = """* extracted core
.subckt cds_core cola outa xampa_sum vss
C1 outa xampa_sum 2.87147e-14
C2 xampa_sum outa 1.5f
C3 cola xampa_sum 4.6e-14
.ends
"""


def test_wiring_between_two_nets_in_either_order():
    print("noise: extracted wiring between the output and the summing node")
    assert bench_noise.wiring_between(CORE_WIRING, "outa", "xampa_sum") == pytest.approx(30.2147e-15)
    assert bench_noise.wiring_between(CORE_WIRING, "xampa_sum", "outa") == pytest.approx(30.2147e-15)
    assert bench_noise.wiring_between(CORE_WIRING, "outb", "xampb_sum") == 0.0


def test_wiring_refuses_a_netlist_without_the_core_or_a_garbled_value():
    with pytest.raises(records.RecordError):
        bench_noise.wiring_between(CORE_WIRING.replace("cds_core", "other"), "outa", "xampa_sum")
    with pytest.raises(records.RecordError):
        bench_noise.wiring_between(CORE_WIRING.replace("1.5f", "1.5q"), "outa", "xampa_sum")


# Records

def write(tmp_path, text):
    path = tmp_path / "record.dat"
    path.write_text(text)
    return path


def test_record_reads_named_vectors(tmp_path):
    path = write(tmp_path, " time v(a) v(b)\n 0 1 2\n 1e-9 1.5 2.5\n 2e-9 2 3\n")
    record = records.read_wrdata(path, needed=["v(a)", "v(b)"])
    assert record["v(b)"][2] == 3
    assert records.value_at(record["time"], record["v(a)"], 0.5e-9) == pytest.approx(1.25)


def test_record_refuses_a_missing_file_and_a_missing_vector(tmp_path):
    with pytest.raises(records.RecordError):
        records.read_wrdata(tmp_path / "absent.dat")
    path = write(tmp_path, " time v(a)\n 0 1\n 1e-9 1.5\n 2e-9 2\n")
    with pytest.raises(records.RecordError, match="v\\(b\\)"):
        records.read_wrdata(path, needed=["v(b)"])


@pytest.mark.parametrize("text", [
    " time v(a)\n 0 1\n 1e-9\n 2e-9 2\n",
    " time v(a)\n 0 1\n 1e-9 x\n 2e-9 2\n",
    " time v(a)\n 0 1\n 2e-9 1.5\n 1e-9 2\n",
    " time v(a)\n 0 1\n 1e-9 nan\n 2e-9 2\n",
    " time v(a)\n",
])
def test_record_refuses_garbled_text(tmp_path, text):
    with pytest.raises(records.RecordError):
        records.read_wrdata(write(tmp_path, text))


def test_edges_are_found_in_order_and_direction():
    time = np.arange(10) * 1.0
    signal = np.array([0, 0, 1.8, 1.8, 0, 0, 1.8, 0, 0, 0])
    assert records.rising_edges(time, signal, 0.9) == pytest.approx([1.5, 5.5])
    assert records.falling_edges(time, signal, 0.9) == pytest.approx([3.5, 6.5])


def test_value_outside_the_record_is_refused():
    with pytest.raises(records.RecordError):
        records.value_at(np.array([0, 1.0]), np.array([0, 1.0]), 2.0)


# Netlist roles of the core's devices

SCHEMATIC_CORE = """
.subckt ota_fc inp inn out vbn vdda vss
XMinp fold inp tail tail sky130_fd_pr__pfet_g5v0d10v5 w=80 l=1
XMout out vbn fold vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=1
.ends
.subckt cds_amp col out vref az azb vbn vdda vss
Xota vref sum out vbn vdda vss ota_fc
XMazn out az sum vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5
XMazp out azb sum vdda sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5
XCs1 sum col sky130_fd_pr__cap_mim_m3_1 w=5 l=5
.ends
.subckt cds_core cola colb outa outb vref az azb vbn vdda vss
Xampa cola outa vref az azb vbn vdda vss cds_amp
Xampb colb outb vref az azb vbn vdda vss cds_amp
.ends
"""

EXTRACTED_CORE = """
* cds_core, extracted
.subckt cds_core cola colb outa outb vref az azb vbn vdda vss
X0 xampa_xota_fold vref xampa_xota_tail xampa_xota_tail sky130_fd_pr__pfet_g5v0d10v5 w=10 l=1
X1 outb vbn xampb_xota_fold vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=1
X2 xampa_sum az outa vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5
X3 outb azb xampb_sum vdda sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5
X4 xampb_xota_fold vref xampb_xota_tail xampb_xota_tail sky130_fd_pr__pfet_g5v0d10v5
+ w=10 l=1
X5 outa vbn xampa_xota_fold vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=1
X6 xampa_sum cola sky130_fd_pr__cap_mim_m3_1 w=5 l=5
C0 outa vss 1f
.ends
"""


def test_roles_of_the_schematic_core():
    roles = netlist.core_roles(netlist.flatten(netlist.subcircuits(SCHEMATIC_CORE), "cds_core"))
    assert roles == {
        "xampa.xota.xminp": "ota_a", "xampa.xota.xmout": "ota_a", "xampa.xmazn": "az_a", "xampa.xmazp": "az_a",
        "xampb.xota.xminp": "ota_b", "xampb.xota.xmout": "ota_b", "xampb.xmazn": "az_b", "xampb.xmazp": "az_b",
    }


def test_roles_of_the_extracted_core_keep_the_ports_apart():
    roles = netlist.core_roles(netlist.flatten(netlist.subcircuits(EXTRACTED_CORE), "cds_core"))
    assert roles == {"x0": "ota_a", "x5": "ota_a", "x2": "az_a", "x1": "ota_b", "x4": "ota_b", "x3": "az_b"}


def test_roles_refuse_a_core_without_a_port():
    one_port = EXTRACTED_CORE.replace("xampb", "xampa").replace("outb", "outa")
    with pytest.raises(netlist.NetlistError):
        netlist.core_roles(netlist.flatten(netlist.subcircuits(one_port), "cds_core"))


@pytest.mark.parametrize("text", ["", ".subckt cds_core a b\nX0 a b x\n", ".ends\n",
                                  ".subckt cds_core a\nX0 a b sub\n.ends\n.subckt sub a\n.ends\n"])
def test_flatten_refuses_a_missing_or_garbled_netlist(text):
    with pytest.raises(netlist.NetlistError):
        netlist.flatten(netlist.subcircuits(text), "cds_core")


# Core settling bench

def core_record(tau_a=70e-9, tau_b=140e-9, steps=1):
    time = np.linspace(0, 6e-6, 60001)
    drive = np.where(time < 2.5e-6, 2.05, 1.35)
    if steps == 2:
        drive = np.where(time > 4e-6, 2.05, drive) - np.where(time > 4.5e-6, 1.0, 0)
    after = np.clip(time - 2.5e-6, 0, None)
    return {"time": time, "v(coldrv)": drive,
            "v(outa)": 0.8 + 1.4 * (1 - np.exp(-after / tau_a)),
            "v(outb)": 0.8 + 1.4 * (1 - np.exp(-after / tau_b))}


@pytest.mark.parametrize("taus", [(70e-9, 140e-9), (140e-9, 70e-9)])
def test_core_settling_takes_the_slower_port(taus):
    result = bench_core.figures(core_record(*taus))
    assert result["t_settle_us"] == pytest.approx(140e-9 * np.log(1e3) * 1e6, rel=0.01)
    assert result["step_a_v"] == pytest.approx(1.4, rel=1e-3)


def test_core_settling_refuses_a_second_step():
    with pytest.raises(records.RecordError):
        bench_core.figures(core_record(steps=2))

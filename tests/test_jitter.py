import math
import os
import sys

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(os.path.dirname(HERE), "benches"))

import jitter  # noqa: E402
from puftick_sim import SimError  # noqa: E402


def grid(low, high, per_decade=40):
    count = int(round(per_decade * math.log10(high / low)))
    return [low * 10 ** (n / per_decade) for n in range(count + 1)]


# noise integration

def test_flat_spectrum_integrates_to_density_squared_times_band():
    frequency = grid(1e6, 1e12)
    density = [3e-9] * len(frequency)
    power = jitter.noise_power(frequency, density, 2.2e7, 7.7e9)
    assert power == pytest.approx(9e-18 * (7.7e9 - 2.2e7), rel=1e-9)


def test_single_pole_spectrum_integrates_to_its_arctangent():
    corner = 2e9
    frequency = grid(1e6, 1e12)
    density = [4e-8 / math.sqrt(1 + (f / corner) ** 2) for f in frequency]
    low, high = 1e8, 3e10
    want = 16e-16 * corner * (math.atan(high / corner) - math.atan(low / corner))
    assert jitter.noise_power(frequency, density, low, high) == pytest.approx(want, rel=2e-3)


def test_falling_spectrum_integrates_exactly():
    frequency = grid(1e6, 1e12, per_decade=5)
    density = [1e3 / f for f in frequency]
    power = jitter.noise_power(frequency, density, 6.48e8, 1e11)
    assert power == pytest.approx(1e6 * (1 / 6.48e8 - 1 / 1e11), rel=1e-9)


def test_band_outside_the_spectrum_fails():
    frequency = grid(1e7, 1e11)
    density = [1e-9] * len(frequency)
    with pytest.raises(SimError):
        jitter.noise_power(frequency, density, 1e6, 1e10)
    with pytest.raises(SimError):
        jitter.noise_power(frequency, density, 1e8, 2e11)


def test_nan_or_negative_density_fails():
    frequency = grid(1e7, 1e11)
    for bad in (float("nan"), -1e-9):
        density = [1e-9] * len(frequency)
        density[20] = bad
        with pytest.raises(SimError):
            jitter.noise_power(frequency, density, 1e8, 1e10)


def test_empty_or_unequal_spectrum_fails():
    with pytest.raises(SimError):
        jitter.noise_power([], [], 1e8, 1e10)
    with pytest.raises(SimError):
        jitter.noise_power([1e7, 1e8, 1e9], [1e-9, 1e-9], 2e7, 5e8)


# slew and crossing

def ramp(slope, start=0.0, stop=200e-12, step=0.5e-12, offset=50e-12):
    time = [start + n * step for n in range(int((stop - start) / step) + 1)]
    return time, [slope * (t - offset) for t in time]


def test_slew_of_a_known_ramp():
    time, values = ramp(2.5e10)
    assert jitter.slew_at(time, values, 50e-12) == pytest.approx(2.5e10, rel=1e-9)


def test_slew_keeps_the_sign_of_a_falling_ramp():
    time, values = ramp(-1.5e10)
    assert jitter.slew_at(time, values, 50e-12) == pytest.approx(-1.5e10, rel=1e-9)


def test_slew_needs_samples_near_the_crossing():
    time = [0.0, 10e-12, 20e-12]
    with pytest.raises(SimError):
        jitter.slew_at(time, [0.0, 0.1, 0.2], 50e-12)


def two_edges():
    # the differential tap rises through zero at 100 ps and again at 300 ps, each at 20 V/ns
    step = 0.25e-12
    time = [n * step for n in range(int(400e-12 / step) + 1)]
    wave = {"time": time, "v(tap1_p)": [], "v(tap1_n)": [], "v(tap2_p)": [], "v(tap2_n)": []}
    for t in time:
        local = t if t < 200e-12 else t - 200e-12
        half = max(-0.6, min(0.6, 1e10 * (local - 100e-12)))
        wave["v(tap2_p)"].append(0.62 + half)
        wave["v(tap2_n)"].append(0.62 - half)
        wave["v(tap1_p)"].append(1.1 if t > 60e-12 else 0.1)
        wave["v(tap1_n)"].append(0.06 if t > 60e-12 else 1.1)
    return wave


def test_crossing_state_takes_the_second_rising_crossing():
    state = jitter.crossing_state(two_edges())
    assert state["time"] == pytest.approx(300e-12, abs=0.01e-12)
    assert state["slew"] == pytest.approx(2e10, rel=1e-6)
    assert state["tap2_p"] == pytest.approx(0.62, abs=1e-6)
    assert state["tap2_n"] == pytest.approx(0.62, abs=1e-6)
    assert state["tap1_p"] == pytest.approx(1.1)
    assert state["tap1_n"] == pytest.approx(0.06)


def test_crossing_state_fails_with_one_crossing():
    wave = two_edges()
    cut = len([t for t in wave["time"] if t < 200e-12])
    short = {name: values[:cut] for name, values in wave.items()}
    with pytest.raises(SimError):
        jitter.crossing_state(short)


# ngspice output

def write(tmp_path, name, text):
    path = tmp_path / name
    path.write_text(text)
    return str(path)


def test_printed_values_are_read(tmp_path):
    log = write(tmp_path, "op.log", "Circuit: x\nforce_p_a = 0.000189708\nforce_n_a = -0.000190526\n")
    values = jitter.printed(log, ["force_p_a", "force_n_a"])
    assert values == {"force_p_a": 0.000189708, "force_n_a": -0.000190526}


def test_missing_printed_value_fails(tmp_path):
    log = write(tmp_path, "op.log", "force_p_a = 0.000189708\n")
    with pytest.raises(SimError):
        jitter.printed(log, ["force_p_a", "force_n_a"])


def test_garbled_printed_value_fails(tmp_path):
    for text in ("force_p_a = 1.9e-4x\n", "force_p_a = nan\n"):
        log = write(tmp_path, "op.log", text)
        with pytest.raises(SimError):
            jitter.printed(log, ["force_p_a"])


def test_sparse_solver_is_accepted(tmp_path):
    log = write(tmp_path, "noise.log", "Using SPARSE 1.3 as Direct Linear Solver\nUsing SPARSE 1.3 as Direct Linear Solver\n")
    jitter.check_sparse(log)


def test_klu_or_no_solver_fails(tmp_path):
    for text in ("Using SPARSE 1.3 as Direct Linear Solver\nUsing KLU as Direct Linear Solver\n", "No. of Data Rows : 1\n"):
        log = write(tmp_path, "noise.log", text)
        with pytest.raises(SimError):
            jitter.check_sparse(log)


def noise_wave(first, second):
    frequency = [1e8, 1e9, 1e10]
    return {
        "frequency": frequency,
        "onoise_spectrum": [math.sqrt(a ** 2 + b ** 2) for a, b in zip(first, second)],
        "onoise_m1": first,
        "onoise_m1_thermal": first,
        "onoise_m2": second,
        "onoise_m2_1overf": second,
    }


def test_device_parts_that_add_up_pass():
    wave = noise_wave([3e-9, 2e-9, 1e-9], [4e-9, 1e-9, 1e-10])
    assert sorted(jitter.device_spectra(wave)) == ["onoise_m1", "onoise_m2"]
    jitter.check_parts(wave)


def test_a_nan_device_part_fails():
    wave = noise_wave([3e-9, 2e-9, 1e-9], [4e-9, float("nan"), 1e-10])
    wave["onoise_spectrum"][1] = 2e-9
    with pytest.raises(SimError):
        jitter.check_parts(wave)


def test_a_total_below_its_parts_fails():
    # a device with negative noise power pulls the total under the sum of the others
    wave = noise_wave([3e-9, 2e-9, 1e-9], [4e-9, 1e-9, 1e-10])
    wave["onoise_spectrum"][0] = 3e-9
    with pytest.raises(SimError):
        jitter.check_parts(wave)

import math
import os
import struct
import sys

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(os.path.dirname(HERE), "benches"))

import measure  # noqa: E402
import puftick_sim  # noqa: E402

CASES = os.path.join(HERE, "cases")
LSB = 78.125e-12
PERIOD = 2.5e-9


def sine(frequency, phase, stop, step=1e-12):
    time = [n * step for n in range(int(stop / step) + 1)]
    return time, [math.sin(2 * math.pi * frequency * t + phase) for t in time]


# crossings

def test_rising_crossings_of_a_sine():
    time, values = sine(400e6, 0.3, 10e-9)
    edges = measure.crossings(time, values)
    expected = [(k - 0.3 / (2 * math.pi)) / 400e6 for k in range(1, 5)]
    assert len(edges) == 4
    for got, want in zip(edges, expected):
        assert abs(got - want) < 0.05e-12


def test_falling_crossings_lead_the_rising_ones():
    time, values = sine(400e6, 0.0, 10e-9)
    rising = measure.crossings(time, values)
    falling = measure.crossings(time, values, rising=False)
    assert rising[0] == pytest.approx(2.5e-9, abs=0.05e-12)
    assert falling[0] == pytest.approx(1.25e-9, abs=0.05e-12)


def test_band_ignores_ringing():
    time = [0, 1, 2, 3, 4, 5, 6]
    values = [-1, 0.1, -0.05, 0.2, 1, -1, 1]
    assert measure.crossings(time, values, band=0.5) == pytest.approx([0.9090909, 5.5])
    assert len(measure.crossings(time, values)) == 3


def test_crossings_reject_unequal_vectors():
    with pytest.raises(measure.MeasureError):
        measure.crossings([0, 1, 2], [0, 1])


# phase error and loop gain

def test_phase_error_sign_follows_the_late_output():
    inputs = [0.0, 2.5e-9, 5.0e-9]
    outputs = [2.51e-9, 5.02e-9, 7.5e-9]
    errors = measure.phase_errors(inputs, outputs, PERIOD)
    assert errors == pytest.approx([10e-12, 20e-12, 0.0], abs=1e-18)


def test_lock_on_twice_the_period_reads_one_period():
    inputs = [n * PERIOD for n in range(4)]
    outputs = [t + 2 * PERIOD for t in inputs]
    assert measure.phase_errors(inputs, outputs, PERIOD)[0] == pytest.approx(PERIOD)


@pytest.mark.parametrize("gain", [0.15, 0.3, 0.5])
def test_loop_gain_of_a_geometric_lock(gain):
    errors = [-1.5e-9 * (1 - gain) ** n for n in range(30)]
    assert measure.loop_gain(errors, 30e-12, 600e-12) == pytest.approx(gain, abs=1e-9)


def test_loop_gain_needs_cycles():
    with pytest.raises(measure.MeasureError):
        measure.loop_gain([1e-12, 0.5e-12], 30e-12, 600e-12)


@pytest.mark.parametrize("gain", [0.07, 0.25, 0.5])
def test_acquisition_of_a_geometric_lock(gain):
    # the window crossing is known to a cycle, and a fast loop's final approach spans one or
    # two, so the gain is within a fifth and the dead time within a cycle of none
    for first in (-1.2e-9, 0.5e-9):
        errors = [first * (1 - gain) ** n for n in range(80)]
        found, hold = measure.acquisition(errors, 78e-12)
        assert found == pytest.approx(gain, rel=0.2)
        assert 0.0 <= hold < 1.0


def test_acquisition_of_a_held_start():
    # eight cycles at the first error, then halved each cycle
    errors = [-1000e-12] * 8 + [-1000e-12 * 0.5 ** n for n in range(1, 20)]
    gain, hold = measure.acquisition(errors, 78e-12)
    assert gain == pytest.approx(0.5, rel=0.2)
    assert hold == pytest.approx(7.0, abs=1.0)


def test_acquisition_takes_the_last_entry():
    # out of the window again on the fourth cycle, so the entry is the fifth and the approach
    # starts on the fourth
    errors = [-1000e-12, -400e-12, 60e-12, 200e-12, 90e-12, -30e-12, 10e-12]
    gain, hold = measure.acquisition(errors, 78e-12)
    assert gain == pytest.approx(1 - (78 / 200) ** (1 / 1.5))
    assert hold == pytest.approx(4.5 - math.log(0.078) / math.log(1 - gain))


def test_acquisition_of_a_slower_lock_is_lower():
    fast = [-1000e-12 * 0.5 ** n for n in range(20)]
    slow = [-1000e-12 * 0.75 ** n for n in range(20)]
    ratio = measure.acquisition(fast, 78e-12)[0] / measure.acquisition(slow, 78e-12)[0]
    assert 1.7 < ratio < 2.3


def test_acquisition_needs_an_acquisition():
    with pytest.raises(measure.MeasureError):
        measure.acquisition([100e-12, 20e-12, 5e-12], 78e-12)
    with pytest.raises(measure.MeasureError):
        measure.acquisition([-1e-9, -500e-12, -300e-12], 78e-12)


def test_settle_index_finds_the_last_excursion():
    errors = [-500e-12, -100e-12, -10e-12, 30e-12, 5e-12, -3e-12]
    assert measure.settle_index(errors, 23e-12) == 4


def test_settle_index_fails_when_never_settled():
    with pytest.raises(measure.MeasureError):
        measure.settle_index([1e-9, 2e-9, 50e-12], 23e-12)


# entry_time

def test_entry_time_of_an_exponential_rise():
    # 1% of the final value after tau ln(100)
    tau = 80e-9
    time = [n * 1e-9 for n in range(1000)]
    values = [1.08 * (1.0 - math.exp(-t / tau)) for t in time]
    assert measure.entry_time(time, values, 1.08, 0.0108) == pytest.approx(tau * math.log(100.0), abs=0.5e-9)


def test_entry_time_from_above_and_the_last_entry():
    # inside from 10 to 20 ns, out above it until 30 ns, then inside for good
    time = [n * 1e-9 for n in range(41)]
    values = [2.0 if n < 10 else 1.0 if n < 20 else 1.5 if n < 30 else 1.0 for n in range(41)]
    assert measure.entry_time(time, values, 1.0, 0.1) == pytest.approx(29.8e-9, abs=1e-12)


def test_entry_time_fails_without_an_entry():
    time = [0.0, 1e-9, 2e-9]
    with pytest.raises(measure.MeasureError):
        measure.entry_time(time, [0.0, 0.5, 0.8], 1.0, 0.1)
    with pytest.raises(measure.MeasureError):
        measure.entry_time(time, [1.0, 1.0, 1.0], 1.0, 0.1)
    with pytest.raises(measure.MeasureError):
        measure.entry_time(time, [0.0, 1.0], 1.0, 0.1)
    with pytest.raises(measure.MeasureError):
        measure.entry_time(time, [0.0, 0.5, 1.0], 1.0, 0.0)


# dnl

def test_uniform_taps_have_no_dnl():
    edges = [(k + 1) * LSB for k in range(32)]
    values = measure.dnl(edges, edges[0] + PERIOD)
    assert max(abs(v) for v in values) < 1e-9


def test_one_long_bin_and_a_short_wrap():
    edges = [(k + 1) * LSB for k in range(32)]
    edges[5:] = [t + 0.3 * LSB for t in edges[5:]]
    values = measure.dnl(edges, LSB + PERIOD)
    assert values[4] == pytest.approx(0.3, abs=1e-9)
    assert values[-1] == pytest.approx(-0.3, abs=1e-9)


def test_late_clock_moves_the_edge_early():
    edges = [(k + 1) * LSB for k in range(32)]
    arrivals = [0.0] * 32
    arrivals[10] = 0.2 * LSB
    values = measure.dnl(edges, edges[0] + PERIOD, arrivals)
    assert values[9] == pytest.approx(-0.2, abs=1e-9)
    assert values[10] == pytest.approx(0.2, abs=1e-9)


def test_dnl_rejects_missing_arrivals():
    with pytest.raises(measure.MeasureError):
        measure.dnl([1.0, 2.0, 3.0], 4.0, [0.0])


def test_late_latch_moves_its_edge_late():
    edges = [(k + 1) * LSB for k in range(32)]
    offsets = [0.0] * 32
    offsets[10] = 0.2 * LSB
    values = measure.dnl(edges, edges[0] + PERIOD, offsets=offsets)
    assert values[9] == pytest.approx(0.2, abs=1e-9)
    assert values[10] == pytest.approx(-0.2, abs=1e-9)


def test_latch_zero_offset_closes_the_wrap_bin():
    edges = [(k + 1) * LSB for k in range(32)]
    offsets = [0.0] * 32
    offsets[0] = 0.1 * LSB
    values = measure.dnl(edges, edges[0] + PERIOD, offsets=offsets)
    assert values[0] == pytest.approx(-0.1, abs=1e-9)
    assert values[-1] == pytest.approx(0.1, abs=1e-9)


def test_offset_cancels_a_late_clock():
    edges = [(k + 1) * LSB for k in range(32)]
    shift = [0.0] * 32
    shift[7] = 0.25 * LSB
    values = measure.dnl(edges, edges[0] + PERIOD, shift, shift)
    assert max(abs(v) for v in values) < 1e-9


def test_dnl_rejects_missing_offsets():
    with pytest.raises(measure.MeasureError):
        measure.dnl([1.0, 2.0, 3.0], 4.0, None, [0.0, 0.0])


# line ends

def test_element_delays_start_at_the_line_input():
    delays = measure.element_delays(0.0, [85e-12, 160e-12, 240e-12])
    assert delays == pytest.approx([85e-12, 75e-12, 80e-12])


def test_element_delays_reject_taps_out_of_order():
    with pytest.raises(measure.MeasureError):
        measure.element_delays(0.0, [80e-12, 70e-12, 150e-12])


def test_first_excess_is_signed():
    assert measure.first_excess([86e-12, 78e-12, 76e-12]) == pytest.approx(9e-12)
    assert measure.first_excess([70e-12, 78e-12, 76e-12]) == pytest.approx(-7e-12)


def test_first_excess_needs_two_elements():
    with pytest.raises(measure.MeasureError):
        measure.first_excess([80e-12])


# latch offsets

def test_latch_offsets_repeat_for_a_seed():
    assert measure.latch_offsets(3, 64, 3e-12) == measure.latch_offsets(3, 64, 3e-12)
    assert measure.latch_offsets(3, 64, 3e-12) != measure.latch_offsets(4, 64, 3e-12)


def test_latch_offsets_have_their_sigma():
    values = measure.latch_offsets(1, 20000, 3e-12)
    spread = math.sqrt(sum(v * v for v in values) / len(values))
    assert spread == pytest.approx(3e-12, rel=0.03)
    assert abs(measure.mean(values)) < 0.1e-12


def test_latch_offsets_need_a_seed():
    with pytest.raises(measure.MeasureError):
        measure.latch_offsets(None, 64, 3e-12)


# settling and the lock window

def test_settle_spread_of_a_drift():
    assert measure.settle_spread([-16e-12, -15e-12, -14e-12, -13e-12]) == pytest.approx(1.5e-12)
    assert measure.settle_spread([-13e-12, -14e-12, -15e-12, -16e-12]) == pytest.approx(1.5e-12)


def test_settle_spread_of_nothing_fails():
    with pytest.raises(measure.MeasureError):
        measure.settle_spread([])


def approach(start, gain, window, settled=0.0, count=40):
    errors = [settled + start * (1 - gain) ** n for n in range(count)]
    return errors, [-window[0] < e < window[1] for e in errors]


def test_window_margin_of_an_approach_from_early():
    errors, readings = approach(-400e-12, 0.2, (100e-12, 100e-12), settled=-10e-12)
    margins = measure.window_margins(errors, readings, -10e-12)
    assert list(margins) == ["early"]
    # in window first at -10 - 400 * 0.8^7 = -93.9 ps, out at -10 - 400 * 0.8^6 = -114.9 ps
    assert margins["early"] == pytest.approx((83.9e-12, 104.9e-12), abs=0.1e-12)


def test_window_margin_of_an_overshoot_sees_both_sides():
    errors = [-300e-12, -150e-12, 140e-12, 200e-12, 60e-12, -40e-12, -10e-12, 0.0, 0.0]
    readings = [-80e-12 < e < 120e-12 for e in errors]
    margins = measure.window_margins(errors, readings, 0.0)
    assert margins["early"] == pytest.approx((40e-12, 150e-12))
    assert margins["late"] == pytest.approx((60e-12, 140e-12))


def test_window_margin_ignores_readings_beyond_the_nearest_outside():
    errors = [-200e-12, -120e-12, -90e-12, -150e-12, -30e-12, 0.0]
    readings = [False, True, False, True, True, True]
    margins = measure.window_margins(errors, readings, 0.0)
    assert margins["early"] == pytest.approx((30e-12, 90e-12))


def test_window_margin_with_nothing_outside_is_empty():
    assert measure.window_margins([-10e-12, 0.0], [True, True], 0.0) == {}


def test_window_margin_rejects_unequal_readings():
    with pytest.raises(measure.MeasureError):
        measure.window_margins([0.0, 1e-12], [True], 0.0)


def test_lock_readings_pair_each_feedback_edge():
    import dll
    step = 10e-12
    time = [n * step for n in range(int(12e-9 / step))]
    refd = [1e-9 + n * PERIOD for n in range(5)]
    feedback = [t - 150e-12 for t in refd[:2]] + [t - 20e-12 for t in refd[2:]]
    # each register changes half a period after its own edge
    def register(edges, levels):
        return [next((lv for e, lv in reversed(list(zip(edges, levels))) if t >= e + PERIOD / 2), 0.0) for t in time]
    wave = {"v(lock_a)": register(refd, [1.2] * 5), "v(lock_b)": register(feedback, [0.0, 0.0, 1.2, 1.2, 1.2])}
    errors, readings = dll.lock_readings(time, wave, refd, feedback, 1.2, 1.0)
    assert errors == pytest.approx([-150e-12, -150e-12, -20e-12, -20e-12])
    assert readings == [False, False, True, True]

    # nothing is read once the samplers are stopped
    errors, readings = dll.lock_readings(time, wave, refd, feedback, 1.2, 6.5e-9)
    assert errors == pytest.approx([-150e-12, -150e-12])
    assert readings == [False, False]


# picking a worst

def test_worst_keeps_sign_in_both_orders():
    assert measure.worst([0.2, -0.4]) == -0.4
    assert measure.worst([-0.4, 0.2]) == -0.4
    assert measure.worst([0.3, -0.1]) == 0.3
    assert measure.worst([-0.1, 0.3]) == 0.3


def test_worst_of_nothing_fails():
    with pytest.raises(measure.MeasureError):
        measure.worst([])


# codes

def test_ideal_code_quantises_both_edges():
    assert measure.ideal_code(0.5 * LSB, 10.2 * LSB, 0.0, LSB) == 10
    assert measure.ideal_code(0.9 * LSB, 10.1 * LSB, 0.0, LSB) == 10
    assert measure.ideal_code(0.1 * LSB, 10.9 * LSB, 0.0, LSB) == 10
    assert measure.ideal_code(0.9 * LSB, 10.1 * LSB, 0.5 * LSB, LSB) == 9


def test_ideal_code_wraps_at_the_range():
    assert measure.ideal_code(0.0, 1030.5 * LSB, 0.0, LSB) == 6


def test_code_zero_leads_the_tap_by_aperture_and_insertion():
    zero = measure.code_zero(100e-12, -40e-12, [300e-12, 340e-12])
    assert zero == pytest.approx(100e-12 - 40e-12 - 320e-12, abs=1e-18)


def test_code_zero_follows_the_sign_of_the_aperture():
    early = measure.code_zero(0.0, -30e-12, [0.0])
    late = measure.code_zero(0.0, 30e-12, [0.0])
    assert late - early == pytest.approx(60e-12, abs=1e-18)


def test_code_zero_needs_an_insertion():
    with pytest.raises(measure.MeasureError):
        measure.code_zero(0.0, 0.0, [])


def test_a_code_edge_at_the_zero_steps_the_ideal_code():
    zero = measure.code_zero(1e-9, -43e-12, [330e-12, 330e-12])
    assert measure.ideal_code(zero - 1e-15, zero + 5.5 * LSB, zero, LSB) == 6
    assert measure.ideal_code(zero + 1e-15, zero + 5.5 * LSB, zero, LSB) == 5


def test_phase_within_a_bin():
    assert measure.phase(2.25 * LSB, 0.0, LSB) == pytest.approx(0.25)
    assert measure.phase(2.25 * LSB, 0.5 * LSB, LSB) == pytest.approx(0.75)
    assert measure.phase(-0.25 * LSB, 0.0, LSB) == pytest.approx(0.75)


def test_phase_rejects_a_bad_bin():
    with pytest.raises(measure.MeasureError):
        measure.phase(1e-9, 0.0, 0.0)


def test_code_error_is_circular_and_signed():
    assert measure.code_error(12, 10) == 2
    assert measure.code_error(10, 12) == -2
    assert measure.code_error(1, 1023) == 2
    assert measure.code_error(1023, 1) == -2


def test_bits_read_least_significant_first():
    assert measure.read_bits([1.2, 0.0, 1.2, 0.0], 1.2) == 5
    assert measure.read_bits([0.0, 1.2, 0.0, 1.2], 1.2) == 10


def test_a_bit_at_mid_rail_is_garbled():
    with pytest.raises(measure.MeasureError):
        measure.read_bits([1.2, 0.6], 1.2)


def test_level_at_interpolates_and_bounds():
    assert measure.level_at([0.0, 1.0, 2.0], [0.0, 1.0, 3.0], 1.5) == pytest.approx(2.0)
    with pytest.raises(measure.MeasureError):
        measure.level_at([0.0, 1.0], [0.0, 1.0], 2.0)


# raw files

def test_ascii_raw_file():
    wave = puftick_sim.read_raw(os.path.join(CASES, "two_signals_raw.txt"))
    assert wave["time"] == [0.0, 1e-9, 2e-9]
    assert wave["v(a)"] == [1.0, 1.5, 2.5]
    assert wave["v(b)"] == [-2.0, -1.0, 0.0]


def test_binary_raw_file(tmp_path):
    header = ("Title: binary\nDate: test case\nPlotname: Transient Analysis\nFlags: real\n"
              "No. Variables: 2\nNo. Points: 2\nVariables:\n\t0\ttime\ttime\n\t1\tv(a)\tvoltage\nBinary:\n")
    path = tmp_path / "binary.raw"
    path.write_bytes(header.encode() + struct.pack("<4d", 0.0, 0.25, 1e-9, 0.75))
    wave = puftick_sim.read_raw(str(path))
    assert wave["time"] == [0.0, 1e-9]
    assert wave["v(a)"] == [0.25, 0.75]


def test_binary_raw_file_cut_short(tmp_path):
    header = ("Title: binary\nDate: test case\nPlotname: Transient Analysis\nFlags: real\n"
              "No. Variables: 2\nNo. Points: 2\nVariables:\n\t0\ttime\ttime\n\t1\tv(a)\tvoltage\nBinary:\n")
    path = tmp_path / "short.raw"
    path.write_bytes(header.encode() + struct.pack("<3d", 0.0, 0.25, 1e-9))
    with pytest.raises(puftick_sim.SimError):
        puftick_sim.read_raw(str(path))


@pytest.mark.parametrize("name", ["garbled_header_raw.txt", "short_values_raw.txt", "missing_raw.txt"])
def test_bad_raw_files_fail(name):
    with pytest.raises((puftick_sim.SimError, ValueError)):
        puftick_sim.read_raw(os.path.join(CASES, name))


def test_pulses_pair_each_rise_with_its_fall():
    assert puftick_sim.pulses([1e-9, 5e-9], width=1e-9) == pytest.approx([1e-9, 2e-9, 5e-9, 6e-9])


def test_edge_source_centres_its_edges():
    line = puftick_sim.edge_source("vin", "in", [1e-9], 1.2)
    assert "950.000p 0.0000" in line and "1050.000p 1.2000" in line


# supply power

def test_mean_power_of_a_constant_load():
    time = [0.0, 1e-9, 2e-9, 3e-9]
    assert puftick_sim.mean_power(time, [1.2] * 4, [1e-3] * 4, (0.5e-9, 2.5e-9)) == pytest.approx(1.2e-3)


def test_mean_power_of_a_ramp_weights_by_time():
    time = [0.0, 1e-9, 4e-9]
    current = [0.0, 1e-3, 1e-3]
    assert puftick_sim.mean_power(time, [1.0] * 3, current, (0.0, 4e-9)) == pytest.approx((0.5e-12 + 3e-12) / 4e-9)


def test_mean_power_needs_the_whole_window():
    with pytest.raises(puftick_sim.SimError):
        puftick_sim.mean_power([0.0, 1e-9], [1.0, 1.0], [1.0, 1.0], (0.0, 2e-9))


# valid pulses and their stops

def test_a_late_valid_belongs_to_the_earlier_stop():
    stops = [100e-9, 112.6e-9]
    assert measure.owner(112.9e-9, stops, 7e-9) == 100e-9
    assert measure.owner(120.1e-9, stops, 7e-9) == 112.6e-9


def test_stops_in_either_order():
    assert measure.owner(120.1e-9, [112.6e-9, 100e-9], 7e-9) == 112.6e-9


def test_a_valid_before_any_stop_has_no_owner():
    assert measure.owner(105e-9, [100e-9], 7e-9) is None


# the dll bench's line search and sample record

def test_secant_steps_to_the_root_of_a_line():
    import dll
    # inverse delay error falling 1e9 per volt through zero at 0.58 V
    points = [(0.60, -0.02e9), (0.62, -0.04e9)]
    assert dll.secant(points) == pytest.approx(0.58)
    assert dll.secant(list(reversed(points))) == pytest.approx(0.58)


def test_secant_holds_its_step_either_way():
    import dll
    assert dll.secant([(0.76, -0.5e9), (0.66, -0.4e9)]) == pytest.approx(0.60)
    assert dll.secant([(0.50, 0.5e9), (0.56, 0.4e9)]) == pytest.approx(0.62)


def test_secant_keeps_a_flat_pair():
    import dll
    assert dll.secant([(0.76, 1.0), (0.66, 1.0)]) == pytest.approx(0.66)


def test_sample_record_moves_by_whole_periods():
    import dll
    corner, sample = dll.Timing(False), dll.Timing(True)
    for name in ("measure_end", "start_event", "stop_event", "stop_time"):
        shift = (getattr(corner, name) - getattr(sample, name)) / PERIOD
        assert shift == pytest.approx(round(shift)) and shift > 20
    assert sample.release < sample.measure_end - 24 * PERIOD
    assert corner.stop_time > corner.stop_event


# the tdc bench's schedule from its origin

def test_schedule_follows_its_origin_but_the_early_start():
    import tdc
    base = tdc.schedule(0.0)
    moved = tdc.schedule(50e-9)
    assert moved[0][0] == base[0][0] == tdc.EARLY_START
    assert moved[0][1:] == pytest.approx([t + 50e-9 for t in base[0][1:]])
    assert moved[1] == pytest.approx([t + 50e-9 for t in base[1]])
    assert len(base[2]) == 10 and [stop - start for start, stop in base[2][:7]] == pytest.approx(tdc.MAIN_INTERVALS)


def test_schedule_keeps_the_channels_apart():
    import tdc
    starts, stops, _ = tdc.schedule(0.0)
    assert all(b - a >= 12.2e-9 for a, b in zip(stops, stops[1:]))
    assert starts[1] - stops[0] > 12.0e-9
    assert tdc.END > stops[-1] + 12.7e-9 + PERIOD / 2


def test_elapsed_pwl_centres_its_pulses():
    import tdc
    text = tdc.elapsed_pwl([10e-9], 1.2)
    assert text.startswith("pwl(v(elapsed), ")
    values = [float(v) for v in text[len("pwl(v(elapsed), "):-1].split(",")]
    assert values[2:-2] == pytest.approx([9.95, 0.0, 10.05, 1.2, 11.95, 1.2, 12.05, 0.0])
    # flat at both ends, where a B-source pwl would carry on its end slopes
    assert values[1] == values[3] == values[-1] == 0.0 and values[0] < 0 < 12.05 < values[-2]


def test_schedule_origin_from_the_ramp():
    import tdc
    time = [n * 1e-9 for n in range(300)]
    elapsed = [max(0.0, t - 70.25e-9) * 1e9 for t in time]
    assert tdc.schedule_origin(time, elapsed) == pytest.approx(70.25e-9)


def test_schedule_origin_fails_without_ready_or_when_cut_short():
    import tdc
    time = [n * 1e-9 for n in range(300)]
    with pytest.raises(puftick_sim.SimError):
        tdc.schedule_origin(time, [0.0] * len(time))
    short = [n * 1e-9 for n in range(150)]
    with pytest.raises(puftick_sim.SimError):
        tdc.schedule_origin(short, [max(0.0, t - 70.25e-9) * 1e9 for t in short])


# deck text

class DeckRun:
    header = "header.spice"
    netlist = "cells.spice"
    vdd = 1.2

    def includes(self, *cells):
        return "\n".join([f".include {self.header}", f".include {self.netlist}"] + [f"* {c}" for c in cells])

    def logic_subckt(self, vvp):
        return ".subckt puftick_logic\n.ends"

    def path(self, name):
        return name


def test_logic_deck_runs_its_whole_stop():
    text = puftick_sim.logic_deck(DeckRun(), "logic.spice", "logic_power", ["v_clk clk 0 0"], 140e-9, "i(vlogic)")
    assert "tran 100p 140.000n" in text and "stop when" not in text
    assert ".include logic.spice" in text and "xlogic clk pd " in text


def test_macro_deck_stops_only_where_asked():
    run = DeckRun()
    plain = puftick_sim.macro_deck(run, "pd", "ctrl.vvp", [], "v(vdd)", 20e-9)
    early = puftick_sim.macro_deck(run, "tdc", "ctrl.vvp", [], "v(vdd)", 320e-9, until="v(elapsed) > 147.500")
    assert "stop when" not in plain and "tran 20p 20.000n" in plain
    lines = early.splitlines()
    assert lines.index("stop when v(elapsed) > 147.500") == lines.index("tran 20p 320.000n") - 1

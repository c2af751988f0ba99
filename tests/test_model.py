import math
import os
import subprocess
import sys

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(os.path.dirname(HERE), "benches"))

import measure  # noqa: E402
import model  # noqa: E402

CASES = os.path.join(HERE, "cases")
LSB = model.LSB_PS
PERIOD = model.PERIOD_PS


def ideal():
    return model.read_parameters(os.path.join(CASES, "model_ideal.params"))


def with_bins(values, inner):
    """Both rows with the given 31 inner bins, tap 0 where the ideal file has it."""
    changed = dict(values)
    for row in ("start", "stop"):
        changed[f"tap_{row}_ps"] = [values[f"tap_{row}_ps"][0]] + list(inner)
    return changed


def expected_inl(widths, fine):
    """Worst INL, sign kept, of a density whose start sits in fine bin `fine`.

    widths[f] is fine bin f (0 the wrap bin). Code k holds stop bin fine + k, and codes 1
    to 1022 are counted, as density_linearity keeps them.
    """
    total = 0.0
    inl = []
    for code in range(1, 1023):
        total += widths[(fine + code) % model.TAPS] / LSB - 1.0
        inl.append(total)
    return measure.worst(inl)


def widths_of(values, row="stop"):
    inner = values[f"tap_{row}_ps"][1:]
    return [PERIOD - sum(inner)] + list(inner)


# the model against known answers

def test_ideal_line_reads_no_inl_and_quantisation_alone(tmp_path):
    # A grid of stops gives each code its hits within one, so the INL is within 1/hits.
    hits = 10
    inl, dnl, precision, record = model.linearity_and_precision(str(tmp_path), ideal(), hits=hits)
    assert abs(inl) <= 1.0 / hits
    assert abs(dnl) <= 1.0 / hits
    assert precision == pytest.approx(LSB / math.sqrt(6.0), abs=0.5)
    assert precision == pytest.approx(31.9, abs=0.5)
    assert record.notes and "estimate" in record.notes[0]


def test_half_lsb_interval_without_dither_reads_39_ps(tmp_path):
    _, _, precision, _ = model.linearity_and_precision(str(tmp_path), ideal(), phases=[],
                                                       intervals=[512.5 * LSB], dither=False)
    assert precision == pytest.approx(39.06, abs=0.3)


def test_ideal_codes_match_the_ideal_quantiser(tmp_path):
    # code edges of the ideal file lie 100 ps after each reference edge (400 ps less 300 ps)
    values = ideal()
    events = [(1000.0, "release"), (1000.0, "ready")]
    conversions = []
    for index, (phase, interval) in enumerate([(30.0, 40.0), (2400.0, 160.0), (1200.0, 40000.0),
                                               (99.0, 79900.0), (101.0, 78.0), (640.0, 12345.6)]):
        start = index * model.START_SPACING_PS + phase
        events += [(start, "start"), (start + interval, "stop")]
        conversions.append((start, start + interval))
    events.append((len(conversions) * model.START_SPACING_PS + model.TAIL_PS, "end"))
    record = model.run_model(str(tmp_path), "codes", values, events)
    codes = model.pair_in_order(record, len(conversions))
    for (start, stop), (code, _) in zip(conversions, codes):
        assert code == measure.ideal_code(start, stop, 100.0, LSB)


def test_hold_delays_ready_by_its_cycles(tmp_path):
    # the loop starts hold_cycles later, so ready rises that many periods later, and the first
    # conversion after each ready reads the same code
    readies, codes = [], []
    for hold in (0.0, 10.0):
        values = dict(ideal())
        values["hold_cycles"] = hold
        events = [(1000.0, "release"), (1000.0, "ready"), (1230.0, "start"), (1230.0 + 4000.0, "stop"),
                  (20000.0, "end")]
        record = model.run_model(str(tmp_path), f"hold_{hold:.0f}", values, events)
        readies.append(record.ready[0])
        codes.append(model.pair_in_order(record, 1)[0][0])
    assert readies[1] - readies[0] == pytest.approx(10 * PERIOD)
    assert codes[0] == codes[1]


def test_doubled_tap_moves_dnl_and_inl_by_the_algebra(tmp_path):
    inner = [(PERIOD - 2 * LSB) / 31] * 31
    inner[9] = 2 * LSB
    values = with_bins(ideal(), inner)
    widths = widths_of(values)
    hits = 20
    for fine in (4, 20):
        phase = model.density_phases(values)[model.DENSITY_FINE.index(fine)]
        inl, dnl, _, _ = model.linearity_and_precision(str(tmp_path), values, hits=hits, intervals=[], phases=[phase])
        assert dnl == pytest.approx(1.0, abs=1.0 / hits)
        assert inl == pytest.approx(expected_inl(widths, fine), abs=1.0 / hits)
    # the doubled bin is fine code 10: from fine 4 its code comes after 5 short bins, from 20 after 21
    assert expected_inl(widths, 4) == pytest.approx(1.0 - 5 * (1.0 - inner[0] / LSB), abs=1e-9)
    assert expected_inl(widths, 20) == pytest.approx(-21 * (1.0 - inner[0] / LSB), abs=1e-9)


@pytest.mark.parametrize("error, sign", [(-130.0, -1), (130.0, 1)])
def test_static_phase_error_reads_past_one_lsb_with_its_sign(tmp_path, error, sign):
    # a line short by 130 ps: 31 inner bins short, the wrap bin long; a long line the reverse
    inner = [(PERIOD + error) / 32] * 31
    values = with_bins(ideal(), inner)
    values["phase_error_ps"] = error
    phase = model.density_phases(values)[0]
    inl, _, _, _ = model.linearity_and_precision(str(tmp_path), values, hits=20, intervals=[], phases=[phase])
    assert abs(inl) > 1.0
    assert math.copysign(1, inl) == sign
    # At +130 ps tap 31 rises 48 ps after the next period's tap 0, a negative wrap bin that
    # the encoder's bubble correction resolves, so only the short line follows the algebra.
    if error < 0:
        assert inl == pytest.approx(expected_inl(widths_of(values), 4), abs=1.0 / 20)


def test_jitter_adds_in_quadrature(tmp_path):
    # tap k carries k + 1 elements' jitter, 16.5 on average over a random phase, at both edges
    values = ideal()
    values["jitter_ps"] = 3.0
    _, _, precision, _ = model.linearity_and_precision(str(tmp_path), values, phases=[], intervals=[20000.0, 60000.0])
    assert precision == pytest.approx(math.sqrt(LSB ** 2 / 6.0 + 2 * 16.5 * 3.0 ** 2), abs=0.6)


def test_jitter_draws_repeat_for_one_seed(tmp_path):
    values = ideal()
    values["jitter_ps"] = 3.0
    phases = model.density_phases(values)[:1]
    results = []
    for name in ("first", "second"):
        os.makedirs(tmp_path / name)
        results.append(model.linearity_and_precision(str(tmp_path / name), values, hits=2, intervals=[],
                                                     phases=phases))
    assert results[0][:2] == results[1][:2]
    assert results[0][1] != 0.0


# the parameter file

def model_exit(tmp_path, text=None, plusarg=True):
    vvp = model.compile_model(str(tmp_path))
    arguments = ["vvp", "-n", vvp]
    if plusarg:
        path = tmp_path / "case.params"
        if text is not None:
            path.write_text(text)
        arguments.append(f"+params={path}")
    events = tmp_path / "case.events"
    events.write_text("1000.0 release\n50000.0 end\n")
    arguments.append(f"+events={events}")
    result = subprocess.run(arguments, capture_output=True, text=True)
    return result.returncode, result.stdout + result.stderr


def ideal_text():
    with open(os.path.join(CASES, "model_ideal.params")) as handle:
        return handle.read()


def test_ideal_file_runs(tmp_path):
    code, output = model_exit(tmp_path, ideal_text())
    assert code == 0
    assert "end " in output


@pytest.mark.parametrize("change", [
    lambda text: None,
    lambda text: "\n".join(line for line in text.splitlines() if not line.startswith("loop_gain")),
    lambda text: text + "loop_bandwidth 3\n",
    lambda text: text.replace("loop_gain 0.3", "loop_gain 0.3x"),
    lambda text: text.replace("jitter_ps 0", "jitter_ps"),
    lambda text: text.replace("tap_stop_ps 400 78.125", "tap_stop_ps 400"),
    lambda text: text.replace("tap_start_ps 400 78.125", "tap_start_ps 400 -78.125"),
    lambda text: text + "seed 2\n",
    lambda text: text.replace("hold_cycles 0", "hold_cycles -1"),
], ids=["no file", "missing name", "unknown name", "garbled value", "no value", "short row", "negative tap",
        "twice", "negative hold"])
def test_bad_parameter_files_stop_the_model(tmp_path, change):
    text = change(ideal_text())
    code, output = model_exit(tmp_path, text)
    assert code != 0
    assert "model:" in output


def test_no_plusarg_stops_the_model(tmp_path):
    code, output = model_exit(tmp_path, plusarg=False)
    assert code != 0
    assert "+params" in output


def test_read_parameters_rejects_garbled_files(tmp_path):
    path = tmp_path / "bad.params"
    path.write_text(ideal_text().replace("seed 1", "seed one"))
    with pytest.raises(model.ModelError):
        model.read_parameters(str(path))
    path.write_text(ideal_text().replace("seed 1\n", ""))
    with pytest.raises(model.ModelError):
        model.read_parameters(str(path))
    with pytest.raises(OSError):
        model.read_parameters(str(tmp_path / "missing.params"))


def test_format_round_trips_and_rejects_gaps(tmp_path):
    values = ideal()
    path = tmp_path / "again.params"
    path.write_text(model.format_parameters(values))
    assert model.read_parameters(str(path)) == values
    del values["seed"]
    with pytest.raises(model.ModelError):
        model.format_parameters(values)
    values = ideal()
    values["loop_gain"] = float("nan")
    with pytest.raises(model.ModelError):
        model.format_parameters(values)


def test_failed_run_raises(tmp_path):
    values = ideal()
    values["loop_gain"] = 3.0
    with pytest.raises(model.ModelError):
        model.run_model(str(tmp_path), "bad", values, [(1000.0, "release"), (5000.0, "end")])


# output of a run

def test_output_is_parsed_and_garble_rejected():
    record = model.parse_output("model: jitter estimate\nready 47025.000\ncode 97025.000 439 0\nend 99000.0\n")
    assert record.ready == [47025.0]
    assert record.codes == [(97025.0, 439, 0)]
    for text in ("model: x\ncode 1.0 1024 0\nend 2.0\n", "model: x\ncode 1.0 12\nend 2.0\n",
                 "model: x\nVCD warning\nend 2.0\n", "model: x\ncode 1.0 3 0\n", "code 1.0 3 0\nend 2.0\n"):
        with pytest.raises(model.ModelError):
            model.parse_output(text)


def test_codes_pair_only_one_for_one():
    record = model.parse_output("model: x\ncode 1 5 0\ncode 2 6 1\nend 3\n")
    assert model.pair_in_order(record, 2) == [(5, 0), (6, 1)]
    with pytest.raises(model.ModelError):
        model.pair_in_order(record, 3)


# density, precision and agreement on hand-made codes

def test_density_of_one_wide_code():
    # 8 hits a code from code 1 to 9, code 5 doubled and code 6 missing, partial ends
    stops = 8 * model.CODES
    codes = [(0, 0)] * 3 + [(c, 0) for c in range(1, 10) for _ in range(8) if c not in (5, 6)]
    codes += [(5, 0)] * 16 + [(10, 0)] * 2 + [(0, 1)] * 5
    dnl, inl = model.density_linearity(codes, stops)
    assert dnl == pytest.approx([0, 0, 0, 0, 1, -1, 0, 0, 0])
    assert inl == pytest.approx([0, 0, 0, 0, 1, 0, 0, 0, 0])
    assert measure.worst(inl) == pytest.approx(1.0)


def test_density_rejects_empty_and_thin_records():
    with pytest.raises(measure.MeasureError):
        model.density_linearity([], 100)
    with pytest.raises(measure.MeasureError):
        model.density_linearity([(3, 0), (4, 0)], 100)
    with pytest.raises(measure.MeasureError):
        model.density_linearity([(3, 0), (4, 0), (5, 0)], 0)


def quantised(start, stop):
    return (math.floor(stop / LSB) - math.floor(start / LSB)) % model.CODES


def test_precision_of_an_ideal_quantiser_and_a_swapped_one():
    stops, right, swapped = [], [], []
    trials = 987
    for trial in range(trials):
        start = ((trial % 32) + (trial / trials + 0.3) % 1.0) * LSB
        interval = 20000.0 + ((trial * 610 / trials + 0.7) % 1.0) * LSB
        stops.append((0, interval))
        right.append((quantised(start, start + interval), 0))
        swapped.append(((quantised(start + interval, start)), 0))
    assert model.precision(stops, right)[1] == pytest.approx(31.9, abs=0.2)
    assert model.precision(stops, swapped)[1] > 40.0


def test_precision_takes_the_worst_interval_in_both_orders():
    tight = [(0, 1000.0), (0, 1000.0), (0, 1000.0 + LSB / 2)]
    loose = [(1, 5000.0), (1, 5000.0 - LSB), (1, 5000.0 + LSB)]
    codes_tight = [(13, 0), (13, 0), (13, 0)]
    codes_loose = [(64, 0), (64, 0), (64, 0)]
    values, worst = model.precision(tight + loose, codes_tight + codes_loose)
    assert worst == pytest.approx(LSB * math.sqrt(2.0 / 3.0))
    assert values[0] == pytest.approx(LSB / 2 * math.sqrt(2.0) / 3.0)
    swapped = [(1 - index, interval) for index, interval in loose + tight]
    assert model.precision(swapped, codes_loose + codes_tight)[1] == pytest.approx(worst)
    with pytest.raises(measure.MeasureError):
        model.precision(tight, codes_tight[:2])


def test_conversion_error_wraps_and_keeps_its_sign():
    assert model.conversion_error(10, 10 * LSB - 20.0) == pytest.approx(20.0)
    assert model.conversion_error(10, 10 * LSB + 20.0) == pytest.approx(-20.0)
    assert model.conversion_error(0, 1023.5 * LSB) == pytest.approx(0.5 * LSB)


def test_agreement_takes_the_worst_in_both_orders():
    assert model.agreement([5, 100, 1023], [5, 98, 0]) == 2
    assert model.agreement([1023, 100, 5], [0, 98, 5]) == 2
    assert model.agreement([0, 7], [1023, 7]) == 1
    for model_codes, transistor_codes in (([1, 2], [1]), ([], []), ([1, None], [1, 2])):
        with pytest.raises(measure.MeasureError):
            model.agreement(model_codes, transistor_codes)


# parameters from a record

def test_tap_delays_of_a_known_line():
    reference = 101e-9
    edges = [reference + 400e-12 + k * LSB * 1e-12 for k in range(32)]
    arrivals = [300e-12] * 32
    offsets = [0.0] * 32
    offsets[5] = 2e-12
    delays, arrival = model.tap_delays([(reference, edges), (reference + 2.5e-9, [t + 2.5e-9 for t in edges])],
                                       arrivals, offsets)
    assert arrival == pytest.approx(300.0)
    assert delays[0] == pytest.approx(400.0)
    assert delays[5] == pytest.approx(LSB + 2.0)
    assert delays[6] == pytest.approx(LSB - 2.0)
    assert delays[31] == pytest.approx(LSB)
    # a late row clock moves the first code edge earlier in pin time, so the first delay stays
    delays, arrival = model.tap_delays([(reference, edges)], [320e-12] * 32)
    assert (delays[0], arrival) == pytest.approx((400.0, 320.0))
    with pytest.raises(measure.MeasureError):
        model.tap_delays([(reference, list(reversed(edges)))], arrivals)
    with pytest.raises(measure.MeasureError):
        model.tap_delays([(reference, edges[:31])], arrivals)
    with pytest.raises(measure.MeasureError):
        model.tap_delays([], arrivals)


def test_reference_and_clock_offset():
    assert model.reference_before(1.0e-9) == pytest.approx(1.0e-9)
    assert model.reference_before(6.4e-9) == pytest.approx(6.0e-9)
    with pytest.raises(measure.MeasureError):
        model.reference_before(0.5e-9)
    # clock 1025 ps after the reference, tap 0 at 400 ps
    clock = [1.0e-9 + n * 2.5e-9 + 1025e-12 for n in range(10, 20)]
    assert model.clock_offset(clock, 400.0) == pytest.approx(625.0)
    # a clock a hair either side of a reference edge
    clock = [1.0e-9 + n * 2.5e-9 + (-1e-12 if n % 2 else 1e-12) for n in range(10, 20)]
    assert model.clock_offset(clock, 400.0) == pytest.approx(-400.0, abs=1e-6)
    with pytest.raises(measure.MeasureError):
        model.clock_offset([], 400.0)


def test_lock_windows_midway_and_one_element_for_a_side_not_seen():
    assert model.lock_windows({"early": (70e-12, 90e-12), "late": (10e-12, 30e-12)}) == pytest.approx([80.0, 20.0])
    assert model.lock_windows({"early": (70e-12, 90e-12)}) == pytest.approx([80.0, LSB])

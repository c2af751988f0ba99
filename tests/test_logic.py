import os
import sys

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(os.path.dirname(HERE), "benches"))

import logic  # noqa: E402

CASES = os.path.join(HERE, "cases")


def case(name):
    return os.path.join(CASES, name)


def text(name):
    with open(case(name)) as handle:
        return handle.read()


# parameter files

def test_parameters_are_read_by_name():
    params = logic.read_params(case("logic_shifted.params"))
    assert params["period_ps"] == [2500.0]
    assert len(params["tap_start_ps"]) == 32
    assert params["tap_start_ps"][0] == 450.0
    assert logic.value(params, "clock_offset_ps") == 700.0


def test_quantiser_zero_is_first_tap_less_arrival():
    zero, change = logic.quantiser(logic.read_params(case("logic_shifted.params")))
    assert zero == pytest.approx(170.0)
    assert change == pytest.approx(870.0)


def test_garbled_parameter_fails():
    with pytest.raises(logic.BenchError):
        logic.read_params(case("logic_garbled.params"))


def test_missing_parameter_file_fails():
    with pytest.raises(logic.BenchError):
        logic.read_params(case("logic_no_such.params"))


def test_missing_parameter_fails():
    params = logic.read_params(case("logic_shifted.params"))
    del params["clock_offset_ps"]
    with pytest.raises(logic.BenchError):
        logic.quantiser(params)


def test_uneven_line_fails():
    with pytest.raises(logic.BenchError):
        logic.quantiser(logic.read_params(case("logic_uneven.params")))


def test_rows_apart_fail():
    with pytest.raises(logic.BenchError):
        logic.quantiser(logic.read_params(case("logic_rows_apart.params")))


def test_offset_moves_both_ways(tmp_path):
    for shift, want in ((-312.5, 387.5), (312.5, 1012.5)):
        path = tmp_path / "moved.params"
        path.write_text(logic.with_offset(text("logic_shifted.params"), shift))
        params = logic.read_params(str(path))
        assert logic.value(params, "clock_offset_ps") == pytest.approx(want)
        assert logic.quantiser(params) == pytest.approx((170.0, want + 170.0))


def test_offset_needs_one_offset_line():
    with pytest.raises(logic.BenchError):
        logic.with_offset(text("logic_garbled.params"), 312.5)
    doubled = text("logic_shifted.params") + "clock_offset_ps 700\n"
    with pytest.raises(logic.BenchError):
        logic.with_offset(doubled, 312.5)


# testbench output

def test_figures_are_read():
    output = text("logic_bench_output.txt")
    assert logic.figure_of(output, "checks") == 528
    assert logic.figure_of(output, "failures") == 2


def test_run_that_did_not_finish_has_no_checks():
    with pytest.raises(logic.BenchError):
        logic.figure_of(text("logic_bench_timeout.txt"), "checks")


def test_missing_figure_fails():
    with pytest.raises(logic.BenchError):
        logic.figure_of(text("logic_bench_output.txt"), "reset_unknowns")


def test_garbled_figure_fails():
    output = text("logic_reset_garbled.txt")
    assert logic.figure_of(output, "reset_samples") == 9696
    with pytest.raises(logic.BenchError):
        logic.figure_of(output, "reset_unknowns")


def test_repeated_figure_fails():
    output = text("logic_bench_output.txt") + "failures = 0\n"
    with pytest.raises(logic.BenchError):
        logic.figure_of(output, "failures")


def test_ready_edge_figures_are_read():
    output = text("logic_ready_edge_output.txt")
    assert logic.figure_of(output, "ready_edge_checks") == 1596
    assert logic.figure_of(output, "ready_edge_failures") == 212
    assert logic.figure_of(output, "failures") == 212


def test_run_without_ready_edge_figures_fails():
    with pytest.raises(logic.BenchError):
        logic.figure_of(text("logic_bench_output.txt"), "ready_edge_failures")

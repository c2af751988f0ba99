import os
import shutil
import sys

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, os.path.join(ROOT, "scripts"))

import datasheet_tables  # noqa: E402

CASES = os.path.join(HERE, "cases")


def run_folder(spec, bench, corner, case, name="command.log"):
    folder = os.path.join(spec, bench, corner)
    os.makedirs(folder, exist_ok=True)
    shutil.copy(os.path.join(CASES, case), os.path.join(folder, name))
    return folder


def test_figures_known_answer():
    figures = datasheet_tables.read_figures(os.path.join(CASES, "datasheet_command.log"))
    assert figures["phase_error_ps"] == pytest.approx(14.7662)
    assert figures["dnl_lsb"] == pytest.approx(0.173201)
    assert "conversion" not in " ".join(figures)
    assert len(figures) == 4


def test_garbled_figure_fails():
    with pytest.raises(datasheet_tables.TableError):
        datasheet_tables.read_figures(os.path.join(CASES, "datasheet_garbled.log"))


def test_deck_log_is_read(tmp_path):
    folder = run_folder(str(tmp_path), "line", "tt", "datasheet_command.log", name="run.log")
    assert datasheet_tables.run_figures(folder)["wake_ns"] == pytest.approx(59.1916)


def test_missing_figure_fails(tmp_path):
    spec = str(tmp_path)
    run_folder(spec, "dll", "tt", "datasheet_command.log")
    with pytest.raises(datasheet_tables.TableError):
        datasheet_tables.characteristics(spec)


def test_missing_bench_fails(tmp_path):
    with pytest.raises(datasheet_tables.TableError):
        datasheet_tables.corner_folders(str(tmp_path), "dll")


@pytest.mark.parametrize("order", [("1", "2"), ("2", "1")])
def test_samples_least_and_greatest_in_both_orders(tmp_path, order):
    spec = str(tmp_path)
    for sample, value in zip(order, ("0.31", "0.12")):
        folder = os.path.join(spec, "dll", f"tt_sample_{sample}")
        os.makedirs(folder)
        with open(os.path.join(folder, "command.log"), "w") as handle:
            handle.write(f"dnl_lsb = {value}\n")
    run_folder(spec, "dll", "tt", "datasheet_command.log")
    assert datasheet_tables.samples(spec, "dll", "dnl_lsb") == (pytest.approx(0.12), pytest.approx(0.31), 2)

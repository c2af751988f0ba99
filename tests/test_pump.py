import os
import sys

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(os.path.dirname(HERE), "benches"))

import pump  # noqa: E402
from puftick_sim import SimError  # noqa: E402

CASES = os.path.join(HERE, "cases")


# static phase error from the charge at three skews

def test_phase_error_where_the_charge_crosses_zero():
    # 0.05 fC a ps of skew, 0.4 fC left over at zero skew: the line settles 8 ps short
    assert pump.static_phase_error([-0.6, 0.4, 1.4], skew=20.0) == pytest.approx(-8.0)


def test_phase_error_sign_follows_the_leftover_charge():
    assert pump.static_phase_error([-1.4, -0.4, 0.6], skew=20.0) == pytest.approx(8.0)


def test_charge_falling_with_skew_fails():
    with pytest.raises(SimError):
        pump.static_phase_error([1.4, 0.4, -0.6], skew=20.0)
    with pytest.raises(SimError):
        pump.static_phase_error([0.4, 0.4, 0.4], skew=20.0)


# the deck's log

def test_charges_read_in_skew_order():
    log = os.path.join(CASES, "pump_charges.log")
    assert pump.read_charges(log) == pytest.approx([-0.580091, 0.457009, 1.73012])


def test_a_missing_or_garbled_charge_fails(tmp_path):
    with open(os.path.join(CASES, "pump_charges.log")) as handle:
        text = handle.read()
    short = tmp_path / "short.log"
    short.write_text("\n".join(line for line in text.splitlines() if not line.startswith("charge_fc 2")))
    with pytest.raises(SimError):
        pump.read_charges(str(short))
    garbled = tmp_path / "garbled.log"
    garbled.write_text(text.replace("charge_fc 1 0.457009", "charge_fc 1 nan-ish"))
    with pytest.raises(SimError):
        pump.read_charges(str(garbled))


# the model on the pump's phase error

def test_ideal_line_without_error_is_the_ideal_file():
    import model
    values = model.read_parameters(os.path.join(CASES, "model_ideal.params"))
    line = model.ideal_line(0.0)
    assert sorted(line) == sorted(values)
    for name, value in values.items():
        assert line[name] == pytest.approx(value)


def test_ideal_line_carries_the_error_in_its_elements():
    import model
    values = model.ideal_line(-32.0)
    assert sum(values["tap_start_ps"][1:]) == pytest.approx(31 * (2500.0 - 32.0) / 32)
    assert values["phase_error_ps"] == -32.0


def test_pump_error_of_a_doubled_dn_reads_past_one_lsb(tmp_path):
    import model
    values = model.ideal_line(-130.0)
    phase = model.density_phases(values)[0]
    inl, _, _, _ = model.linearity_and_precision(str(tmp_path), values, hits=20, intervals=[], phases=[phase])
    assert abs(inl) > 1.0

import os
import sys

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(os.path.dirname(HERE), "flow"))

import icarus_sdf  # noqa: E402

CASES = os.path.join(HERE, "cases")


def text(name):
    with open(os.path.join(CASES, name)) as handle:
        return handle.read()


def test_sdf_drops_conditions_and_keeps_plain_arcs():
    sdf = icarus_sdf.sdf(text("power_estimate.sdf"))
    assert "COND" not in sdf and "VOLTAGE" not in sdf and "TEMPERATURE" not in sdf
    assert "(IOPATH A1 X (0.110:0.110:0.110) (0.095:0.095:0.095))" in sdf
    assert "(IOPATH D Q (0.200:0.200:0.200) (0.180:0.180:0.180))" in sdf
    assert sdf.count("(CELLTYPE") == 2


def test_sdf_and_netlist_agree_on_renamed_instances():
    sdf = icarus_sdf.sdf(text("power_estimate.sdf"))
    netlist = icarus_sdf.netlist(text("power_estimate.v"))
    assert "(INSTANCE start_gate_enable_latched\\$_DLATCH_N_)" in sdf
    assert "\\start_gate_enable_latched$_DLATCH_N_ " in netlist
    # nets keep their names, only instances change
    assert "wire \\start_gate.enable_latched ;" in netlist


def test_vcd_gets_the_netlist_names_back():
    vcd = icarus_sdf.vcd(text("power_estimate_vcd.txt"), text("power_estimate.v"))
    assert "$scope module start_gate.enable_latched$_DLATCH_N_ $end" in vcd
    assert "$scope module _12_ $end" in vcd


def test_missing_input_fails(tmp_path):
    with pytest.raises(OSError):
        icarus_sdf.main(["sdf", str(tmp_path / "none.sdf"), str(tmp_path / "out.sdf")])


def test_unknown_kind_fails(tmp_path):
    with pytest.raises(ValueError):
        icarus_sdf.main(["spef", os.path.join(CASES, "power_estimate.sdf"), str(tmp_path / "out")])

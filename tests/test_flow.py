import hashlib
import os
import re
import sys

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, os.path.join(ROOT, "benches"))
sys.path.insert(0, os.path.join(ROOT, "scripts"))

import flow  # noqa: E402
import logic_netlist  # noqa: E402
import puftick_sim  # noqa: E402
from puftick_sim import SimError  # noqa: E402

CASES = os.path.join(HERE, "cases")


def case(name):
    with open(os.path.join(CASES, name)) as handle:
        return handle.read()


# corner reports

def test_corner_report_known_answer():
    values = flow.read_corner(case("flow_corner_slow.rpt"))
    assert values["setup_slack_ns"] == pytest.approx(0.412)
    assert values["hold_slack_ns"] == pytest.approx(0.083)
    assert values["clock_to_counter_ns"] == pytest.approx((0.61, 0.73))
    assert values["event_to_capture_ns"] == pytest.approx((0.21, 0.25))


@pytest.mark.parametrize("order", [("flow_corner_slow.rpt", "flow_corner_fast.rpt"),
                                   ("flow_corner_fast.rpt", "flow_corner_slow.rpt")])
def test_worst_slack_of_two_corners_in_both_orders(order):
    corners = {name: flow.read_corner(case(name)) for name in order}
    assert flow.worst_slack(corners, "setup_slack_ns") == pytest.approx(0.412)
    assert flow.worst_slack(corners, "hold_slack_ns") == pytest.approx(0.041)


def test_negative_slack_is_kept():
    corners = {name: flow.read_corner(case(name)) for name in ("flow_corner_negative.rpt", "flow_corner_fast.rpt")}
    assert flow.worst_slack(corners, "setup_slack_ns") == pytest.approx(-0.1375)
    assert flow.worst_slack(corners, "hold_slack_ns") == pytest.approx(-0.002)


def test_missing_hold_section_fails():
    with pytest.raises(SimError):
        flow.read_corner(case("flow_corner_no_hold.rpt"))


def test_unconstrained_slack_fails():
    with pytest.raises(SimError):
        flow.read_corner(case("flow_corner_unconstrained.rpt"))


def test_garbled_delay_line_fails():
    with pytest.raises(SimError):
        flow.read_corner(case("flow_corner_slow.rpt").replace("0.61 0.73", "0.73 0.61"))


# alignment

@pytest.mark.parametrize("order", [("flow_corner_slow.rpt", "flow_corner_fast.rpt"),
                                   ("flow_corner_fast.rpt", "flow_corner_slow.rpt")])
def test_alignment_known_answer_in_both_orders(order):
    # slow spans 0.36 to 0.52 ns, fast 0.17 to 0.23 ns; the farthest is fast's 0.17 ns, 0.18 ns from 0.35 ns
    corners = {name: flow.read_corner(case(name)) for name in order}
    assert flow.alignment(corners, 0.35e-9) == pytest.approx(0.18 / 0.078125)


def test_alignment_late_side():
    corners = {"slow": flow.read_corner(case("flow_corner_slow.rpt"))}
    assert flow.alignment(corners, 0.40e-9) == pytest.approx(0.12 / 0.078125)


# route metrics

def test_route_violations_known_answer():
    assert flow.read_route(case("flow_route.json")) == 3


def test_route_metrics_without_count_fail():
    with pytest.raises(SimError):
        flow.read_route(case("flow_route_no_count.json"))


def test_garbled_route_metrics_fail():
    with pytest.raises(SimError):
        flow.read_route(case("flow_route.json")[:40])


# one PHASE_A for the logic, the cosim boundary and the routed counters

def test_phase_a_follows_the_counter_lag():
    with open(os.path.join(ROOT, "rtl", "puftick_ctrl.sv")) as handle:
        default = re.search(r"parameter\s+int\s+PHASE_A\s*=\s*(\d+)", handle.read())
    assert int(default.group(1)) == round(puftick_sim.COUNTER_LAG / puftick_sim.LSB) == puftick_sim.PHASE_A


# transistor netlist of the routed logic

# net loads of the small routed netlist, in pF, as the flow's parasitics would name them
WIRE_LOADS = [("clk", 0.0021), ("_01_", 0.00125), ("count_a\\[0\\]", 0.0008), ("code\\[3\\]", 0.0004)]


def spef(loads=WIRE_LOADS):
    """A minimal SPEF for the test netlist: a name map and one total capacitance for each net."""
    lines = ['*SPEF "ieee 1481-1999"', '*DESIGN "puftick_ctrl"', "*T_UNIT 1 NS", "*C_UNIT 1 PF", "*R_UNIT 1 KOHM",
             "*L_UNIT 1 HENRY", "", "*NAME_MAP"]
    lines += [f"*{index} {name}" for index, (name, _) in enumerate(loads, 1)]
    lines += ["", "*PORTS", "clk I", ""]
    for index, (name, load) in enumerate(loads, 1):
        lines += [f"*D_NET *{index} {load}", "*CONN"] + (["*P clk I"] if name == "clk" else []) + ["*END", ""]
    return "\n".join(lines)


def converted():
    return logic_netlist.convert(case("flow_logic.v"), spef(), case("flow_cells.spice"))


def test_netlist_port_order_and_supplies():
    text, counts = converted()
    lines = text.splitlines()
    assert lines[0].split()[:3] == [".subckt", "puftick_logic_cells", "clk"]
    assert lines[0].split()[-2:] == ["vdd", "vss"]
    assert "xcount_a_0___DFF_PN0_ n_count_a_0_ clk code4 pd vdd vss sg13g2_dfrbpq_1" in lines
    assert "x_02_ code4 n_count_a_0_ vdd vss sg13g2_inv_1" in lines
    assert "x_03_ code3 code4 vdd vss sg13g2_inv_1" in lines
    assert counts == {"cells": 3, "transistors": 7, "loaded_nets": 4,
                      "cell_types": ["sg13g2_dfrbpq_1", "sg13g2_inv_1"]}


def test_netlist_wire_loads_in_farads():
    text, _ = converted()
    loads = {fields[1]: float(fields[3]) for fields in (line.split() for line in text.splitlines())
             if fields and fields[0].startswith("cwire")}
    assert loads == pytest.approx({"clk": 2.1e-15, "code4": 1.25e-15, "n_count_a_0_": 0.8e-15, "code3": 0.4e-15})


def test_netlist_leaves_fill_out():
    text, _ = converted()
    assert "fill" not in text


def test_netlist_unknown_cell_fails():
    with pytest.raises(logic_netlist.NetlistError):
        logic_netlist.convert(case("flow_logic.v").replace("sg13g2_inv_1 _03_", "sg13g2_nand9_1 _03_"),
                              spef(), case("flow_cells.spice"))


def test_netlist_spef_without_unit_fails():
    with pytest.raises(logic_netlist.NetlistError):
        logic_netlist.convert(case("flow_logic.v"), spef().replace("*C_UNIT 1 PF\n", ""),
                              case("flow_cells.spice"))


# logic inputs from the model's record

CASES = os.path.join(ROOT, "tests", "cases")


def test_vcd_changes_in_order_with_their_times():
    changes = puftick_sim.read_vcd(os.path.join(CASES, "logic_ports_vcd.txt"), ["clk", "therm_start", "flag_start"])
    assert changes["clk"] == [(0.0, "0"), (pytest.approx(1.25e-9), "1"), (pytest.approx(2.5e-9), "0"),
                              (pytest.approx(3.75e-9), "1")]
    assert [value for _, value in changes["therm_start"]] == ["0", "1111", "1" * 31 + "0"]
    assert [value for _, value in changes["flag_start"]] == ["0", "1"]


def test_vcd_missing_signal_or_garbled_time_fails():
    with pytest.raises(SimError):
        puftick_sim.read_vcd(os.path.join(CASES, "logic_ports_vcd.txt"), ["clk", "flag_stop"])
    with pytest.raises(SimError):
        puftick_sim.read_vcd(os.path.join(CASES, "logic_ports_garbled_vcd.txt"), ["clk"])
    with pytest.raises(SimError):
        puftick_sim.read_vcd(os.path.join(CASES, "no_such_file.vcd"), ["clk"])


def test_vector_bits_counted_from_the_lsb():
    import power
    assert power.bit_of("1111", 0) == "1"
    assert power.bit_of("1111", 4) == "0"
    assert power.bit_of("1" * 31 + "0", 0) == "0"
    assert power.bit_of("1" * 31 + "0", 31) == "1"
    assert power.bit_of("x", 17) == "x"
    with pytest.raises(SimError):
        power.bit_of("1" * 33, 0)


def test_shifted_edges_keep_place_and_level():
    import power
    changes = [(0.0, "0"), (1.0e-9, "1"), (2.0e-9, "0")]
    points = power.shifted_edges(changes, 1.2, 0.5e-9)
    expected = [(0.0, 0.0), (0.475e-9, 0.0), (0.525e-9, 1.2), (1.475e-9, 1.2), (1.525e-9, 0.0)]
    assert len(points) == len(expected)
    for (t, v), (t_expected, v_expected) in zip(points, expected):
        assert t == pytest.approx(t_expected, abs=1e-15)
        assert v == v_expected


def test_shifted_edges_start_high_after_begin():
    import power
    points = power.shifted_edges([(0.0, "0"), (1.0e-9, "1"), (2.0e-9, "0")], 1.2, 1.5e-9)
    assert points[0] == (0.0, 1.2)
    assert points[-1] == (pytest.approx(0.525e-9), 0.0)


def test_shifted_edges_refuse_unknown_or_crowded_inputs():
    import power
    with pytest.raises(SimError):
        power.shifted_edges([(0.0, "x"), (1.0e-9, "1")], 1.2, 0.5e-9)
    with pytest.raises(SimError):
        power.shifted_edges([(0.0, "0"), (1.0e-9, "z")], 1.2, 0.5e-9)
    with pytest.raises(SimError):
        power.shifted_edges([(0.0, "0"), (1.0e-9, "1"), (1.01e-9, "0")], 1.2, 0.5e-9)


def test_input_charge_counts_the_charging_side_only():
    import power
    time = [n * 1e-9 for n in range(11)]
    charging = [-1e-3] * 11
    discharging = [1e-3] * 11
    assert power.input_power(time, [charging, discharging], 1.2, (0.0, 10e-9)) == pytest.approx(1.2e-3)


# results of make flow

def flow_results(tmp_path, digest):
    results = tmp_path / "results" / puftick_sim.FLOW_DESIGN
    results.mkdir(parents=True)
    source = tmp_path / "puftick_ctrl.sv"
    source.write_text("module puftick_ctrl; endmodule\n")
    if digest is not None:
        (results / "rtl.sha256").write_text(f"{digest}  {source}\n")
    return str(results), str(source)


def test_current_flow_results_pass(tmp_path):
    digest = hashlib.sha256(b"module puftick_ctrl; endmodule\n").hexdigest()
    puftick_sim.check_flow(*flow_results(tmp_path, digest))


def test_stale_flow_results_fail(tmp_path):
    with pytest.raises(SimError, match="as it stands"):
        puftick_sim.check_flow(*flow_results(tmp_path, "0" * 64))


def test_unfinished_flow_results_fail(tmp_path):
    with pytest.raises(SimError, match="missing"):
        puftick_sim.check_flow(*flow_results(tmp_path, None))


def test_flow_bench_fails_without_results(tmp_path):
    with pytest.raises(SimError, match="missing"):
        flow.main(str(tmp_path))

"""power bench: the whole macro locked and converting at 10 MHz, mean supply power, then the routed logic as
transistors on the same inputs."""

import bisect

import measure
from puftick_sim import (LOGIC_PORTS, TAPS, Run, SimError, edge_source, figure, logic_deck, logic_netlist_file,
                         macro_deck, main_guard, mean_power, pulses, read_raw, reference_source, run_ngspice)

RELEASE = 2e-9

# One conversion period once locked: ready rises at 61.5 ns at tt, the window starts 2 ns ahead
# of the one start and ends before the next would come, so it holds one conversion as the
# 10 MHz rate repeats it.
FIRST_START = 70.13e-9
INTERVAL = 37.9e-9
WINDOW = (68e-9, 168e-9)
STOP_TIME = 170e-9

# the logic deck starts 30 ns into the analog record, with its own reset and lock, and must be
# ready by the start 40 ns into it
SHIFT = 30e-9
LOGIC_RELEASE = 1e-9
LOGIC_LOCK = 2e-9

LOGIC_INPUTS = (["clk_logic", "pd_logic", "flag_start", "flag_stop", "lock_a", "lock_b"]
                + [f"therm_start{k}" for k in range(TAPS)] + [f"therm_stop{k}" for k in range(TAPS)])
CODE = [f"v(code{k})" for k in range(10)]


def deck(run, vvp):
    vdd = run.vdd
    starts = [FIRST_START]
    stops = [t + INTERVAL for t in starts]
    stimulus = [
        f"vsupply supply 0 {vdd}",
        reference_source(vdd),
        edge_source("vpd", "pd_source", [RELEASE], vdd, start_high=True),
        edge_source("vstart", "start_source", pulses(starts), vdd),
        edge_source("vstop", "stop_source", pulses(stops), vdd),
    ]
    saved = "v(vdd) i(vsupply) v(ready) v(valid) " + " ".join(CODE)
    saved += " " + " ".join(f"v(xtdc.{name})" for name in LOGIC_INPUTS)
    return macro_deck(run, "power", vvp, stimulus, saved, STOP_TIME)


def recorded_edges(time, values, vdd, begin):
    """PWL points of a recorded logic input from begin on, each edge placed and sloped as recorded
    (its 10 to 90% span stretched to the rails)."""
    half, band = vdd / 2, 0.1 * vdd
    edges = sorted([(t, True) for t in measure.crossings(time, values, level=half, band=band)]
                   + [(t, False) for t in measure.crossings(time, values, level=half, rising=False, band=band)])
    level = vdd if measure.level_at(time, values, begin) > half else 0.0
    points = [(0.0, level)]
    for crossing, rising in edges:
        if crossing <= begin:
            continue
        if rising != (level == 0.0):
            raise SimError(f"two like edges in a row at {crossing * 1e9:.3f} ns")
        index = bisect.bisect_right(time, crossing) - 1
        start, end = index, index + 1
        while start > 0 and (values[start] > 0.1 * vdd if rising else values[start] < 0.9 * vdd):
            start -= 1
        while end < len(time) - 1 and (values[end] < 0.9 * vdd if rising else values[end] > 0.1 * vdd):
            end += 1
        span = max(time[end] - time[start], 10e-12)
        first = time[start] - 0.125 * span - begin
        if first <= points[-1][0]:
            raise SimError(f"the edge at {crossing * 1e9:.3f} ns overlaps the one before")
        level = vdd if rising else 0.0
        points += [(first, vdd - level), (time[end] + 0.125 * span - begin, level)]
    return points


def pwl(name, node, points):
    text = " ".join(f"{t * 1e12:.2f}p {v:.4f}" for t, v in points)
    return f"{name} {node} 0 pwl({text})"


def input_power(time, currents, vdd, window):
    """Power that CMOS drivers would draw from vdd to charge the logic's inputs: vdd times the charge each
    source pushes into its input."""
    total = 0.0
    for current in currents:
        pushed = [max(-i, 0.0) for i in current]
        total += mean_power(time, [vdd] * len(time), pushed, window)
    return total


def code_at(time, wave, moment, vdd):
    try:
        return measure.read_bits([measure.level_at(time, wave[f"v(code{k})"], moment) for k in range(10)], vdd)
    except measure.MeasureError as error:
        raise SimError(f"code at {moment * 1e9:.2f} ns: {error}")


def logic_power(run, wave, netlist):
    """Mean supply power of the routed logic over the window, on the analog run's recorded inputs."""
    vdd = run.vdd
    time = wave["time"]
    sources = []
    for name, port in zip(LOGIC_INPUTS, LOGIC_PORTS):
        if port == "pd":
            points = [(0.0, vdd), (LOGIC_RELEASE - 50e-12, vdd), (LOGIC_RELEASE + 50e-12, 0.0)]
        elif port in ("lock_a", "lock_b"):
            points = [(0.0, 0.0), (LOGIC_LOCK - 50e-12, 0.0), (LOGIC_LOCK + 50e-12, vdd)]
        else:
            points = recorded_edges(time, wave[f"v(xtdc.{name})"], vdd, SHIFT)
        sources.append(pwl(f"v_{port}", port, points))
    window = (WINDOW[0] - SHIFT, WINDOW[1] - SHIFT)
    currents = " ".join(f"i(v_{port})" for port in LOGIC_PORTS)
    saved = f"i(vlogic) v(ready) v(valid) {' '.join(CODE)} {currents}"
    run_ngspice(run, "logic_power", logic_deck(run, netlist, "logic_power", sources, STOP_TIME - SHIFT, saved))

    logic = read_raw(run.path("logic_power.raw"))
    logic_time = logic["time"]
    ready = measure.crossings(logic_time, logic["v(ready)"], level=vdd / 2)
    if not ready or ready[0] > FIRST_START - SHIFT:
        raise SimError("the transistor logic is not ready before the first start")
    expected = [t for t in measure.crossings(time, wave["v(valid)"], level=vdd / 2) if t > SHIFT]
    found = measure.crossings(logic_time, logic["v(valid)"], level=vdd / 2)
    if len(found) != len(expected) or not found:
        raise SimError(f"the transistor logic gave {len(found)} valid pulses, the analog run {len(expected)}")
    for analog_valid, logic_valid in zip(expected, found):
        analog_code = code_at(time, wave, analog_valid + 1.25e-9, vdd)
        logic_code = code_at(logic_time, logic, logic_valid + 1.25e-9, vdd)
        if analog_code != logic_code:
            raise SimError(f"the transistor logic coded {logic_code}, the analog run {analog_code}")
    current = [-i for i in logic["i(vlogic)"]]
    supply = mean_power(logic_time, [vdd] * len(logic_time), current, window)
    inputs = input_power(logic_time, [logic[f"i(v_{port})"] for port in LOGIC_PORTS], vdd, window)
    figure("logic_input_power_mw", inputs * 1e3)
    return supply + inputs


def main():
    run = Run()
    netlist = logic_netlist_file(run)
    vvp = run.compile_logic()
    run_ngspice(run, "power", deck(run, vvp))
    wave = read_raw(run.path("power.raw"))
    time = wave["time"]
    ready = measure.crossings(time, wave["v(ready)"], level=run.vdd / 2)
    if not ready or ready[0] > WINDOW[0]:
        raise SimError("not ready before the power window")
    valid = [t for t in measure.crossings(time, wave["v(valid)"], level=run.vdd / 2) if WINDOW[0] <= t < WINDOW[1]]
    if len(valid) != 1:
        raise SimError(f"{len(valid)} conversions in the power window, one expected")
    current = [-i for i in wave["i(vsupply)"]]
    analog = mean_power(time, wave["v(vdd)"], current, WINDOW)
    figure("analog_power_mw", analog * 1e3)

    logic = logic_power(run, wave, netlist)
    figure("logic_power_mw", logic * 1e3)
    figure("active_power_mw", (analog + logic) * 1e3)


if __name__ == "__main__":
    main_guard(main)

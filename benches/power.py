"""power bench: the whole macro locked and converting at 10 MHz, mean supply power, and the routed logic as
transistors on the same stimulus."""

import concurrent.futures

import measure
import model
from puftick_sim import (LOGIC_PORTS, TAPS, Run, SimError, edge_source, figure, logic_deck, logic_netlist_file,
                         macro_deck, main_guard, mean_power, pulses, read_raw, read_vcd, reference_source,
                         run_ngspice)

RELEASE = 2e-9

# One conversion period once locked: ready rises at 61.5 ns at tt, the window starts 2 ns ahead
# of the one start and ends before the next would come, so it holds one conversion as the
# 10 MHz rate repeats it.
FIRST_START = 70.13e-9
INTERVAL = 37.9e-9
WINDOW = (68e-9, 168e-9)
STOP_TIME = 170e-9

# the logic deck starts 30 ns into the model's record, with its own reset and lock, and must be
# ready by the start 40 ns into it
SHIFT = 30e-9
LOGIC_RELEASE = 1e-9
LOGIC_LOCK = 2e-9
LOGIC_EDGE = 50e-12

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
    saved = "v(vdd) i(vsupply) v(ready) v(valid)"
    return macro_deck(run, "power", vvp, stimulus, saved, STOP_TIME)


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


def model_inputs(run):
    """The logic's ports in a model run of the analog deck's stimulus on an ideal line, as value changes,
    and the model's codes."""
    ps = 1e12
    events = [(RELEASE * ps, "release"), (FIRST_START * ps, "start"), ((FIRST_START + INTERVAL) * ps, "stop"),
              (STOP_TIME * ps, "end")]
    dump = run.path("logic_inputs.vcd")
    record = model.run_model(run.directory, "logic_inputs", model.ideal_line(0.0), events,
                             arguments=[f"+vcd={dump}"])
    names = ["clk", "flag_start", "flag_stop", "therm_start", "therm_stop"]
    changes = read_vcd(dump, names)
    for row in ("therm_start", "therm_stop"):
        words = changes.pop(row)
        for k in range(TAPS):
            changes[f"{row}{k}"] = [(t, bit_of(word, k)) for t, word in words]
    return changes, [(t / ps, code) for t, code, _ in record.codes]


def bit_of(word, k):
    """Bit k of a VCD vector value, whose leading zeros may be left out."""
    if len(word) > TAPS:
        raise SimError(f"a {len(word)}-bit word on a {TAPS}-bit port")
    word = word.rjust(TAPS, "0" if word[0] == "1" else word[0])
    return word[TAPS - 1 - k]


def shifted_edges(changes, vdd, begin):
    """PWL points of a logic input from begin on, each change an edge of LOGIC_EDGE centred on its time."""
    level = None
    for when, value in changes:
        if when <= begin:
            level = value
    if level not in ("0", "1"):
        raise SimError(f"input {level} at the logic deck's start")
    points = [(0.0, vdd * int(level))]
    for when, value in changes:
        if when <= begin or value == level:
            continue
        if value not in ("0", "1"):
            raise SimError(f"input {value} at {when * 1e9:.3f} ns")
        first = when - begin - LOGIC_EDGE / 2
        if first <= points[-1][0]:
            raise SimError(f"the edge at {when * 1e9:.3f} ns overlaps the one before")
        points += [(first, vdd * int(level)), (first + LOGIC_EDGE, vdd * int(value))]
        level = value
    return points


def logic_power(run, netlist):
    """Mean supply power of the routed logic over the window, on the model's record of its inputs."""
    vdd = run.vdd
    changes, model_codes = model_inputs(run)
    sources = []
    for port in LOGIC_PORTS:
        if port == "pd":
            points = [(0.0, vdd), (LOGIC_RELEASE - 50e-12, vdd), (LOGIC_RELEASE + 50e-12, 0.0)]
        elif port in ("lock_a", "lock_b"):
            points = [(0.0, 0.0), (LOGIC_LOCK - 50e-12, 0.0), (LOGIC_LOCK + 50e-12, vdd)]
        else:
            points = shifted_edges(changes[port], vdd, SHIFT)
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
    expected = [code for t, code in model_codes if t > SHIFT]
    found = measure.crossings(logic_time, logic["v(valid)"], level=vdd / 2)
    if len(found) != len(expected) or not found:
        raise SimError(f"the transistor logic gave {len(found)} valid pulses, the model {len(expected)}")
    for model_code, logic_valid in zip(expected, found):
        logic_code = code_at(logic_time, logic, logic_valid + 1.25e-9, vdd)
        if model_code != logic_code:
            raise SimError(f"the transistor logic coded {logic_code}, the model {model_code}")
    current = [-i for i in logic["i(vlogic)"]]
    supply = mean_power(logic_time, [vdd] * len(logic_time), current, window)
    inputs = input_power(logic_time, [logic[f"i(v_{port})"] for port in LOGIC_PORTS], vdd, window)
    return supply, inputs


def analog_power(run, vvp):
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
    return mean_power(time, wave["v(vdd)"], current, WINDOW)


def main():
    run = Run()
    netlist = logic_netlist_file(run)
    vvp = run.compile_logic()

    # The logic deck takes its inputs from the model, not from the analog record, so the two decks run
    # side by side and the bench takes the longer of them on two cores.
    with concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:
        analog_job = pool.submit(analog_power, run, vvp)
        logic_job = pool.submit(logic_power, run, netlist)
        analog = analog_job.result()
        logic, inputs = logic_job.result()

    figure("analog_power_mw", analog * 1e3)
    figure("logic_input_power_mw", inputs * 1e3)
    figure("logic_power_mw", (logic + inputs) * 1e3)
    figure("active_power_mw", (analog + logic + inputs) * 1e3)


if __name__ == "__main__":
    main_guard(main)

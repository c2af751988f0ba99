"""tdc bench: the whole macro with its control logic, from power-down release to codes."""

import os
import sys

import measure
from puftick_sim import (LSB, PERIOD, Run, SimError, edge_source, figure, macro_deck, main_guard, read_raw,
                         reference_source, run_ngspice)

PHASE_A = int(os.environ.get("PUFTICK_PHASE_A", "0"))

RELEASE = 2e-9
EARLY_START = 30.37e-9
LONE_STOP = 112.41e-9
STEP_TIME = 257.5e-9
STEP = 0.05
STOP_TIME = 298e-9

# a code leaves the logic 7.5 to 12.7 ns after its stop, and a channel takes 12 ns to re-arm
LATENCY = 7e-9

# start, then its stops as intervals; the second start sits just ahead of a reference edge, near tap 31
GROUPS = [
    (125.13e-9, [0.7e-9, 13.3e-9, 51.7e-9, 79.3e-9]),
    (213.5e-9 - 0.06e-9, [5.0e-9, 17.6e-9, 30.2e-9, 42.8e-9]),
]
STEP_GROUP = (259.53e-9, [9.0e-9, 21.6e-9])


def schedule():
    starts = [EARLY_START] + [group[0] for group in GROUPS] + [STEP_GROUP[0]]
    stops = [LONE_STOP]
    conversions = []
    for start, intervals in GROUPS + [STEP_GROUP]:
        for interval in intervals:
            stops.append(start + interval)
            conversions.append((start, start + interval))
    return starts, stops, conversions


def pulses(times, width=2e-9):
    """Edges for pulses of a fixed width starting at the given times."""
    edges = []
    for t in times:
        edges += [t, t + width]
    return edges


def deck(run, vvp):
    vdd = run.vdd
    starts, stops, _ = schedule()
    saved = (f"v(ready) v(valid) v(over) {' '.join(f'v(code{k})' for k in range(10))} "
             "v(xtdc.xcore.xarray.line_p) v(xtdc.xcore.xarray.line_n) v(xtdc.xcore.row_start) v(xtdc.xcore.row_stop) "
             "v(xtdc.clk_logic) v(xtdc.flag_start) v(xtdc.flag_stop) v(xtdc.xcore.vctrl)")
    stimulus = [
        f"vsupply supply 0 pwl(0 {vdd} {STEP_TIME * 1e9:.3f}n {vdd} {STEP_TIME * 1e9 + 1:.3f}n {vdd + STEP})",
        reference_source(vdd),
        edge_source("vpd", "pd_source", [RELEASE], vdd, start_high=True),
        edge_source("vstart", "start_source", pulses(starts), vdd),
        edge_source("vstop", "stop_source", pulses(stops), vdd),
    ]
    return macro_deck(run, "tdc", vvp, stimulus, saved, STOP_TIME)


def main():
    run = Run()
    vvp = run.compile_logic(PHASE_A)
    run_ngspice(run, "tdc", deck(run, vvp))
    wave = read_raw(run.path("tdc.raw"))
    time = wave["time"]
    vdd = run.vdd
    half = vdd / 2
    starts, stops, conversions = schedule()
    errors = 0

    # wake-up
    ready = measure.crossings(time, wave["v(ready)"], level=half, band=0.1 * vdd)
    if not ready:
        raise SimError("ready never rose")
    figure("wake_ns", (ready[0] - RELEASE) * 1e9)
    if len(ready) != 1:
        errors += len(ready) - 1

    # zero of the ideal quantiser: a locked line-input edge less the mean event insertion delay
    line_in = measure.crossings(time, measure.difference(wave["v(xtdc.xcore.xarray.line_p)"], wave["v(xtdc.xcore.xarray.line_n)"]),
                                band=0.2 * vdd, after=RELEASE)
    insertion = []
    for row, events in (("start", starts[1:]), ("stop", stops[1:])):
        clock = measure.crossings(time, wave[f"v(xtdc.xcore.row_{row})"], level=half, band=0.1 * vdd)
        delays = []
        for event in events:
            after = [t for t in clock if event <= t < event + 1e-9]
            if after:
                delays.append(after[0] - event)
        if not delays:
            raise SimError(f"no {row} event reached its row")
        insertion.append(measure.mean(delays))
    reference = [t for t in line_in if t < conversions[0][0]]
    if not reference:
        raise SimError("no line edge before the first conversion")
    zero = reference[-1] - measure.mean(insertion)

    # codes at each valid pulse
    valid = measure.crossings(time, wave["v(valid)"], level=half, band=0.1 * vdd)
    codes = []
    for t in valid:
        if t + PERIOD / 2 > time[-1]:
            print(f"valid pulse at {t * 1e9:.2f} ns is too late to read", file=sys.stderr)
            continue
        levels = [measure.level_at(time, wave[f"v(code{k})"], t + PERIOD / 2) for k in range(10)]
        over = measure.level_at(time, wave["v(over)"], t + PERIOD / 2) > half
        codes.append((t, measure.read_bits(levels, vdd), over))

    # each valid pulse belongs to the latest stop at least one latency before it
    def owner(t):
        return measure.owner(t, stops, LATENCY)

    results = []
    errors += len([c for c in codes if owner(c[0]) in (None, LONE_STOP)])
    for index, (start, stop) in enumerate(conversions):
        found = [c for c in codes if owner(c[0]) == stop]
        ideal = measure.ideal_code(start, stop, zero, LSB)
        if len(found) != 1:
            errors += 1 if not found else len(found) - 1
            results.append(None)
            print(f"conversion {index}: {len(found)} valid pulses", file=sys.stderr)
            continue
        _, value, over = found[0]
        error = measure.code_error(value, ideal)
        print(f"conversion {index}: interval {(stop - start) * 1e9:.2f} ns, code {value}, ideal {ideal}, "
              f"error {error}, over {int(over)}", file=sys.stderr)
        if abs(error) > 1 or over:
            errors += 1
        results.append(error)

    figure("function_errors", errors)
    main_errors = results[:8]
    if main_errors[0] is not None:
        figure("first_code_error_lsb", abs(main_errors[0]))
    if all(e is not None for e in main_errors):
        figure("code_error_lsb", max(abs(e) for e in main_errors))
    step_errors = results[8:]
    if all(e is not None for e in step_errors):
        figure("code_shift_lsb", max(abs(e) for e in step_errors))


if __name__ == "__main__":
    main_guard(main)

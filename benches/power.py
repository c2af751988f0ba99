"""power bench: the whole macro locked and converting at 10 MHz, mean supply power."""

import measure
from puftick_sim import (Run, SimError, edge_source, figure, macro_deck, main_guard, read_raw, reference_source,
                         run_ngspice)
from tdc import PHASE_A, pulses

RELEASE = 2e-9
WINDOW = (110e-9, 210e-9)
RATE_PERIOD = 100e-9
STOP_TIME = 212e-9


def deck(run, vvp):
    vdd = run.vdd
    starts = [90.13e-9 + n * RATE_PERIOD for n in range(2)]
    stops = [t + 37.9e-9 for t in starts]
    stimulus = [
        f"vsupply supply 0 {vdd}",
        reference_source(vdd),
        edge_source("vpd", "pd_source", [RELEASE], vdd, start_high=True),
        edge_source("vstart", "start_source", pulses(starts), vdd),
        edge_source("vstop", "stop_source", pulses(stops), vdd),
    ]
    return macro_deck(run, "power", vvp, stimulus, "v(vdd) i(vsupply) v(ready) v(valid)", STOP_TIME)


def mean_power(time, voltage, current, window):
    """Time average of v * i over a window, trapezoidal on the simulator's own steps."""
    energy = 0.0
    for index in range(1, len(time)):
        low, high = time[index - 1], time[index]
        if high <= window[0] or low >= window[1]:
            continue
        step = min(high, window[1]) - max(low, window[0])
        power = 0.5 * (voltage[index - 1] * current[index - 1] + voltage[index] * current[index])
        energy += power * step
    if time[0] > window[0] or time[-1] < window[1]:
        raise SimError("the record does not cover the window")
    return energy / (window[1] - window[0])


def main():
    run = Run()
    vvp = run.compile_logic(PHASE_A)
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
    figure("analog_power_mw", mean_power(time, wave["v(vdd)"], current, WINDOW) * 1e3)


if __name__ == "__main__":
    main_guard(main)

"""powerup bench: the supply ramps up from 0 V with pd held high, pd falls the datasheet's hold time
after the supply is in range, and the loop locks and raises ready.

The record starts from the circuit at 0 V, with no initial condition. It runs outside signoff run,
from benches/powerup.toml, and gives the datasheet's power-up hold.
"""

import measure
from puftick_sim import PERIOD, Run, SimError, figure, macro_deck, main_guard, read_raw, reference_source, run_ngspice

# the supply from 0 V to vdd, and in range from its end
RAMP = 2e-9

# pd held high after the supply is in range, the datasheet's stated minimum: the 279 ns that vctrl
# took to come within 1% of vdd at ss_hot, the slower preset of the two slow corners, twice over
# and rounded up, from a variant of this bench held for 800 ns with no release (203 ns at ss_cold)
HOLD = 600e-9
RELEASE = RAMP + HOLD

# vctrl within 1% of vdd counts as preset
BAND = 0.01

# the hold at least twice the preset time of the record
MARGIN = 2.0

# wake-up row of the specification, pd release to ready
WAKE_LIMIT = 500e-9

# the dll bench's lock limit: the line is locked from the cycle after which its error stays within
LOCK_LIMIT = 23e-12

LINE_IN = ("v(xtdc.xcore.xarray.line_p)", "v(xtdc.xcore.xarray.line_n)")
LINE_OUT = ("v(xtdc.xcore.xarray.tap31_p)", "v(xtdc.xcore.xarray.tap31_n)")
CONTROL = "v(xtdc.xcore.vctrl)"


def ramp(vdd, fall=None):
    """The supply's ramp, which pd follows and holds until it falls."""
    points = f"0 0 {RAMP * 1e9:.3f}n {vdd}"
    if fall is not None:
        points += f" {fall * 1e9:.3f}n {vdd} {fall * 1e9 + 0.1:.3f}n 0"
    return f"pwl({points})"


def deck(run, vvp):
    vdd = run.vdd
    saved = f"v(vdd) v(ready) {CONTROL} {' '.join(LINE_IN)} {' '.join(LINE_OUT)}"
    stimulus = [
        f"vsupply supply 0 {ramp(vdd)}",
        reference_source(vdd),
        f"vpd pd_source 0 {ramp(vdd, RELEASE)}",
        "vstart start_source 0 0",
        "vstop stop_source 0 0",
    ]
    return macro_deck(run, "powerup", vvp, stimulus, saved, RELEASE + WAKE_LIMIT, until=f"v(ready) > {0.9 * vdd:.3f}")


def main():
    run = Run()
    vvp = run.compile_logic()
    run_ngspice(run, "powerup", deck(run, vvp))
    wave = read_raw(run.path("powerup.raw"))
    time = wave["time"]
    vdd = run.vdd

    # the preset, in the record before release
    held = [n for n, t in enumerate(time) if t <= RELEASE]
    preset = measure.entry_time([time[n] for n in held], [wave[CONTROL][n] for n in held], vdd, BAND * vdd)
    figure("preset_ns", (preset - RAMP) * 1e9)
    figure("control_at_release_v", measure.level_at(time, wave[CONTROL], RELEASE))
    figure("hold_margin", HOLD / (preset - RAMP))

    # wake-up and the lock that ready stands for
    ready = measure.crossings(time, wave["v(ready)"], level=0.5 * vdd, band=0.1 * vdd, after=RELEASE)
    if not ready:
        raise SimError(f"ready never rose in {WAKE_LIMIT * 1e9:.0f} ns after release")
    figure("wake_ns", (ready[0] - RELEASE) * 1e9)

    def edges(pair):
        return measure.crossings(time, measure.difference(wave[pair[0]], wave[pair[1]]), band=0.2 * vdd, after=RELEASE)

    line_in = edges(LINE_IN)
    errors = measure.phase_errors(line_in, edges(LINE_OUT), PERIOD)
    # the cycles whose output edge came before ready rose
    before = [(t, e) for t, e in zip(line_in, errors) if t + PERIOD + e < ready[0]]
    if len(before) < 2:
        raise SimError(f"only {len(before)} line cycles before ready")
    try:
        locked = measure.settle_index([e for _, e in before], LOCK_LIMIT)
    except measure.MeasureError:
        raise SimError(f"the line was {before[-1][1] * 1e12:.1f} ps from one period when ready rose, "
                       f"beyond the {LOCK_LIMIT * 1e12:.0f} ps of lock")
    figure("lock_ns", (before[locked][0] - RELEASE) * 1e9)
    figure("phase_error_at_ready_ps", abs(before[-1][1]) * 1e12)

    if preset - RAMP > HOLD / MARGIN:
        raise SimError(f"the preset took {(preset - RAMP) * 1e9:.1f} ns, more than the hold over {MARGIN}")


if __name__ == "__main__":
    main_guard(main)

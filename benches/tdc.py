"""tdc bench: the whole macro with its control logic, from power-down release to codes."""

import sys

import measure
import model
from jitter import element_jitter
from puftick_sim import (COUNTER_LAG, LSB, PERIOD, TAPS, Run, SimError, edge_source, figure, macro_deck, main_guard, pulses,
                         read_raw, reference_source, run_ngspice)

RELEASE = 2e-9
EARLY_START = 30.37e-9

# The conversions follow the first reference edge after ready, which rises 57 to 90 ns after
# release over the corners, so a corner that wakes early ends early. Each time below is taken
# from that edge, and a channel takes 12.2 ns to re-arm.
LONE_STOP = 1.91e-9
MAIN_START = 14.03e-9
MAIN_INTERVALS = [0.7e-9 + 13.1e-9 * k for k in range(7)]

# the second start sits just ahead of a reference edge, so its stop lands near tap 31
SECOND_START = 102.44e-9
SECOND_INTERVALS = [5.0e-9]

# supply step while locked, then two more stops on the second start
STEP_TIME = 108.5e-9
STEP = 0.05
STEP_INTERVALS = [17.6e-9, 30.2e-9]

# the last code has left the logic and been read
END = 147.5e-9

# a record whose ready never rises stops here
LIMIT = 320e-9

# a code leaves the logic 7.5 to 12.7 ns after its stop
LATENCY = 7e-9

TAP0 = ("v(xtdc.xcore.xarray.tap0_p)", "v(xtdc.xcore.xarray.tap0_n)")

# the line for the model's parameters: its input, the other taps and the logic clock
LINE_IN = ("v(xtdc.xcore.xarray.line_p)", "v(xtdc.xcore.xarray.line_n)")
TAPS_AFTER = tuple((f"v(xtdc.xcore.xarray.tap{k}_p)", f"v(xtdc.xcore.xarray.tap{k}_n)") for k in range(1, TAPS))
CLOCK = "v(xtdc.clk_logic)"

# locked periods for the model's tap delays, just ahead of the main start
MODEL_PERIODS = 4


def schedule(origin=0.0):
    """Starts, stops and the conversions' (start, stop) pairs, after the origin but the early start."""
    main = origin + MAIN_START
    second = origin + SECOND_START
    starts = [EARLY_START, main, second]
    stops = [origin + LONE_STOP]
    conversions = []
    for start, intervals in ((main, MAIN_INTERVALS), (second, SECOND_INTERVALS + STEP_INTERVALS)):
        for interval in intervals:
            stops.append(start + interval)
            conversions.append((start, start + interval))
    return starts, stops, conversions


def elapsed_pwl(times, vdd, edge=100e-12):
    """B-source pwl of the elapsed node (1 V a nanosecond from the origin): pulses rising at each time.
    A B-source pwl carries its end segments' slopes on beyond its points, so flat points close both ends."""
    points = [(-1e-9, 0.0)]
    for t in times:
        points += [(t - edge / 2, 0.0), (t + edge / 2, vdd), (t + 2e-9 - edge / 2, vdd), (t + 2e-9 + edge / 2, 0.0)]
    points.append((LIMIT, 0.0))
    return "pwl(v(elapsed), " + ", ".join(f"{t * 1e9:.4f}, {v:.4f}" for t, v in points) + ")"


def origin_stimulus(vdd):
    """The elapsed node: ready sampled at each rising reference pin edge, and once set, 1 V a
    nanosecond into 1 nF. The bridge sees the edge at the simulator's next step, up to one step
    late, so the analysis takes the origin from the ramp itself."""
    half = f"{vdd / 2:.4f}"
    return [
        "abridge_origin [ready reference] [ready_d reference_d] bridge_origin",
        "aorigin ready_d reference_d null null origin_d origin_b flop_origin",
        "adac_origin [origin_d] [origin] bridge_dac_origin",
        f".model bridge_origin adc_bridge(in_low={half} in_high={half} rise_delay=1p fall_delay=1p)",
        ".model flop_origin d_dff(clk_delay=1p set_delay=1p reset_delay=1p rise_delay=1p fall_delay=1p)",
        ".model bridge_dac_origin dac_bridge(out_low=0 out_high=1 t_rise=1p t_fall=1p)",
        "belapsed 0 elapsed i = v(origin) > 0.5 ? 1 : 0",
        "celapsed elapsed 0 1n",
    ]


def deck(run, vvp):
    vdd = run.vdd
    _, stops, conversions = schedule()
    starts = [MAIN_START, SECOND_START]
    saved = (f"v(ready) v(valid) v(over) {' '.join(f'v(code{k})' for k in range(10))} "
             f"{' '.join(TAP0)} v(xtdc.xcore.row_start) v(xtdc.xcore.row_stop) v(xtdc.xcore.vctrl) "
             f"{' '.join(LINE_IN)} {' '.join(' '.join(pair) for pair in TAPS_AFTER)} {CLOCK} v(elapsed)")
    stimulus = [
        *origin_stimulus(vdd),
        f"bsupply supply 0 v = {vdd} + {STEP} * pwl(v(elapsed), -1, 0, {STEP_TIME * 1e9:.3f}, 0, "
        f"{STEP_TIME * 1e9 + 1:.3f}, 1, {LIMIT * 1e9:.0f}, 1)",
        reference_source(vdd),
        edge_source("vpd", "pd_source", [RELEASE], vdd, start_high=True),
        edge_source("vearly", "early_start", pulses([EARLY_START]), vdd),
        f"bstart start_source 0 v = v(early_start) + {elapsed_pwl(starts, vdd)}",
        f"bstop stop_source 0 v = {elapsed_pwl(stops, vdd)}",
    ]
    return macro_deck(run, "tdc", vvp, stimulus, saved, LIMIT, until=f"v(elapsed) > {END * 1e9:.3f}")


def schedule_origin(time, elapsed):
    """The origin of the conversions in the record, from the elapsed node's ramp, and the check that
    the record reaches its end."""
    rise = measure.crossings(time, elapsed, level=1.0)
    if not rise:
        raise SimError(f"the conversions never started, the record ends at {time[-1] * 1e9:.1f} ns")
    origin = rise[0] - 1e-9
    if time[-1] < origin + END - 0.1e-9:
        raise SimError(f"the record ends at {time[-1] * 1e9:.1f} ns, before its last code")
    return origin


def aperture_deck(run, vctrl):
    """A tap at the locked control and one latch of a row: the clock time, against the tap's
    rising crossing, from which the latch reads the tap as risen."""
    vdd = run.vdd
    return "\n".join([
        "* puftick latch aperture at the locked control",
        run.includes(),
        ".param tclk=3n",
        f"vdd vdd 0 {vdd}",
        f"vcontrol control 0 {vctrl:.5f}",
        "rcontrol control vctrl 50",
        "vpd pd 0 0",
        "xbias vctrl pd vbn vbp vdd 0 puftick_bias",
        f"vsp sp 0 pulse(0 {vdd} 0.3n 100p 100p 1.15n 2.5n)",
        f"vsn sn 0 pulse({vdd} 0 0.3n 100p 100p 1.15n 2.5n)",
        "rsp sp in_p 50",
        "rsn sn in_n 50",
        "xshape in_p in_n line_p line_n vbp vbn vdd 0 puftick_element",
        "xelement line_p line_n tap_p tap_n vbp vbn vdd 0 puftick_element",
        "xnext tap_p tap_n next_p next_n vbp vbn vdd 0 puftick_element",
        "cwire_p tap_p 0 5f",
        "cwire_n tap_n 0 5f",
        "xother tap_p tap_n 0 q_other vdd 0 puftick_latch",
        "xlatch tap_p tap_n clk q vdd 0 puftick_latch",
        "xload q_load q vdd 0 sg13g2_inv_1",
        "* row clock as the event input drives it, the other 31 latch clocks and the spine as 100 fF",
        f"vck ck 0 pulse(0 {vdd} {{tclk}} 100p 100p 30n 60n)",
        "rck ck ck_in 50",
        "xck1 ck_b ck_in vdd 0 sg13g2_inv_2",
        "xck2 clk ck_b vdd 0 sg13g2_inv_8",
        "crow clk 0 100f",
        ".control",
        "set num_threads=1",
        "save v(tap_p) v(tap_n) v(clk) v(q)",
        "setplot new",
        "set keep = $curplot",
        "let tcross = 0",
        "let buffer = 0",
        "tran 1p 3.4n",
        "meas tran tc when v(tap_p)=v(tap_n) rise=1",
        f"meas tran tk when v(clk)={vdd / 2} rise=1",
        "let {$keep}.tcross = tc",
        "let {$keep}.buffer = tk - 3e-9",
        "setplot $keep",
        "let low = -250e-12",
        "let high = 100e-12",
        "let k = 0",
        "let qend = 0",
        "while k < 12",
        "  let middle = (low + high)/2",
        "  let tset = tcross + middle - buffer",
        "  alterparam tclk=$&tset",
        "  reset",
        "  let tstop = tset + 1e-9",
        "  tran 1p $&tstop",
        "  let {$keep}.qend = v(q)[length(v(q)) - 1]",
        "  setplot $keep",
        f"  if qend > {vdd / 2}",
        "    let high = middle",
        "  else",
        "    let low = middle",
        "  end",
        "  let k = k + 1",
        "end",
        "let aperture = (low + high)/2*1e12",
        "echo \"aperture_ps = $&aperture\"",
        ".endc",
        ".end",
        "",
    ])


def latch_aperture(run, vctrl):
    log = run_ngspice(run, "aperture", aperture_deck(run, vctrl))
    with open(log) as handle:
        for line in handle:
            if line.startswith("aperture_ps = "):
                return float(line.split("=")[1]) * 1e-12
    raise SimError(f"no aperture in {log}")


def main():
    run = Run()
    vvp = run.compile_logic()
    run_ngspice(run, "tdc", deck(run, vvp))
    wave = read_raw(run.path("tdc.raw"))
    time = wave["time"]
    vdd = run.vdd
    half = vdd / 2
    errors = 0

    # wake-up
    ready = measure.crossings(time, wave["v(ready)"], level=half, band=0.1 * vdd)
    if not ready:
        raise SimError("ready never rose")
    figure("wake_ns", (ready[0] - RELEASE) * 1e9)
    if len(ready) != 1:
        errors += len(ready) - 1
    origin = schedule_origin(time, wave["v(elapsed)"])
    starts, stops, conversions = schedule(origin)
    main_start = starts[1]
    lone_stop = stops[0]

    # insertion of each row, from its event pin to its row clock
    insertion = []
    for row, events in (("start", starts[1:]), ("stop", stops[1:])):
        clock = measure.crossings(time, wave[f"v(xtdc.xcore.row_{row})"], level=half, band=0.1 * vdd)
        delays = [after[0] - event for event in events
                  for after in [[t for t in clock if event <= t < event + 1e-9]] if after]
        if not delays:
            raise SimError(f"no {row} event reached its row")
        insertion.append(measure.mean(delays))
        figure(f"insertion_{row}_ps", insertion[-1] * 1e12)

    # code edge of the converter: tap 0 rising, seen through a latch's aperture and the mean insertion
    tap0 = measure.crossings(time, measure.difference(wave[TAP0[0]], wave[TAP0[1]]), band=0.2 * vdd, after=RELEASE)
    reference = [t for t in tap0 if t < main_start]
    if not reference:
        raise SimError("no tap 0 edge before the first conversion")
    vctrl = measure.level_at(time, wave["v(xtdc.xcore.vctrl)"], main_start)
    aperture = latch_aperture(run, vctrl)
    figure("aperture_ps", aperture * 1e12)
    zero = measure.code_zero(reference[-1], aperture, insertion)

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
    transistor_codes = []
    errors += len([c for c in codes if owner(c[0]) in (None, lone_stop)])
    for index, (start, stop) in enumerate(conversions):
        found = [c for c in codes if owner(c[0]) == stop]
        ideal = measure.ideal_code(start, stop, zero, LSB)
        if len(found) != 1:
            errors += 1 if not found else len(found) - 1
            results.append(None)
            transistor_codes.append(None)
            print(f"conversion {index}: {len(found)} valid pulses", file=sys.stderr)
            continue
        _, value, over = found[0]
        error = measure.code_error(value, ideal)
        print(f"conversion {index}: interval {(stop - start) * 1e9:.2f} ns, code {value}, ideal {ideal}, "
              f"error {error}, over {int(over)}, start phase {measure.phase(start, zero, LSB):.2f} LSB, "
              f"stop phase {measure.phase(stop, zero, LSB):.2f} LSB", file=sys.stderr)
        if abs(error) > 1 or over:
            errors += 1
        results.append(error)
        transistor_codes.append(value)

    figure("function_errors", errors)
    main_count = len(MAIN_INTERVALS) + len(SECOND_INTERVALS)
    main_errors = results[:main_count]
    if main_errors[0] is not None:
        figure("first_code_error_lsb", abs(main_errors[0]))
    if all(e is not None for e in main_errors):
        figure("code_error_lsb", max(abs(e) for e in main_errors))
    step_errors = results[main_count:]
    if all(e is not None for e in step_errors):
        figure("code_shift_lsb", max(abs(e) for e in step_errors))

    # the model on the same pin edges, with this record's figures
    # A failure here leaves the agreement row unmeasured, and so failed, but keeps the
    # transistor figures above, which do not depend on it.
    try:
        model_agreement(run, wave, insertion, aperture, vctrl, origin, conversions, transistor_codes)
    except (SimError, measure.MeasureError) as error:
        print(f"not measured: model_agreement_lsb: {error}", file=sys.stderr)


def model_agreement(run, wave, insertion, aperture, vctrl, origin, conversions, transistor_codes):
    """The model on the same schedule: the early start in pin time, then every event from the
    reference edge that the model's bench takes after its own ready, as the record's follow its
    first reference edge after ready."""
    parameters = model_parameters(run, wave, insertion, aperture, vctrl, conversions[0][0])
    if parameters is None:
        return
    # the record's origin lies a few ps past its reference edge, and the model's events keep that
    late = origin - model.reference_before(origin)
    _, stops, _ = schedule(late)
    starts = [late + MAIN_START, late + SECOND_START]
    events = [(RELEASE * 1e12, "release"), (EARLY_START * 1e12, "start"), ((EARLY_START + 2e-9) * 1e12, "ready")]
    events += sorted([(t * 1e12, "start") for t in starts] + [(t * 1e12, "stop") for t in stops])
    events.append(((late + END) * 1e12, "end"))
    record = model.run_model(run.directory, "model", parameters, events)
    model_codes = [code for code, _ in model.pair_in_order(record, len(conversions))]
    print("model codes: " + " ".join(str(c) for c in model_codes), file=sys.stderr)
    if None in transistor_codes:
        print("model_agreement_lsb: a conversion has no transistor code", file=sys.stderr)
        return
    figure("model_agreement_lsb", model.agreement(model_codes, transistor_codes))


def model_parameters(run, wave, insertion, aperture, vctrl, main_start):
    """The model's parameters from this record: locked taps ahead of the main start, the loop's
    gain and dead time from the acquisition after release, the latch aperture and row insertions
    already measured, and the element's jitter. The lock windows are not in this record, so each
    is one element."""
    time = wave["time"]
    vdd = run.vdd
    band = 0.2 * vdd

    def edges(pair):
        return measure.crossings(time, measure.difference(wave[pair[0]], wave[pair[1]]), band=band, after=RELEASE)

    line_in = edges(LINE_IN)
    taps = [edges(TAP0)] + [edges(pair) for pair in TAPS_AFTER]
    errors = measure.phase_errors(line_in, taps[-1], PERIOD)
    pairs = [(t, e) for t, e in zip(line_in, errors) if t < main_start - PERIOD]
    if len(pairs) < MODEL_PERIODS + 2:
        raise SimError("too few line edges ahead of the main start")
    locked = pairs[-MODEL_PERIODS:]
    settled = measure.mean([e for _, e in locked])
    # the model's first-order loop enters its one-element lock window on the record's cycle
    try:
        gain, hold = measure.acquisition([e - settled for _, e in pairs], LSB)
    except measure.MeasureError as error:
        print(f"model_agreement_lsb: no acquisition for the model ({error})", file=sys.stderr)
        return None

    periods = []
    for entry, _ in locked:
        period_edges = []
        for k in range(TAPS):
            expected = entry + (k + 1) * LSB
            nearest = min(taps[k], key=lambda t: abs(t - expected))
            if abs(nearest - expected) > PERIOD / 4:
                raise SimError(f"tap {k} has no edge near {expected}")
            period_edges.append(nearest)
        periods.append((model.reference_before(entry), period_edges))

    jitter = element_jitter(run, vctrl)
    parameters = {"period_ps": PERIOD * 1e12, "loop_gain": gain, "hold_cycles": hold, "jitter_ps": jitter * 1e12,
                  "seed": model.SEED, "phase_error_ps": settled * 1e12, "preset_delay_ps": (PERIOD + pairs[0][1]) * 1e12,
                  "window_early_ps": model.LSB_PS, "window_late_ps": model.LSB_PS}
    for row, delay in zip(("start", "stop"), insertion):
        parameters[f"tap_{row}_ps"], parameters[f"arrival_{row}_ps"] = model.tap_delays(periods, [delay] * TAPS,
                                                                                       [aperture] * TAPS)
    clock = measure.crossings(time, wave[CLOCK], level=vdd / 2, band=0.1 * vdd, after=locked[0][0])
    # the logic boundary hands the clock to the logic a counter lag late, as the routed logic does
    parameters["clock_offset_ps"] = (model.clock_offset([t for t in clock if t < main_start], parameters["tap_start_ps"][0])
                                     + COUNTER_LAG * 1e12)
    return parameters


if __name__ == "__main__":
    main_guard(main)

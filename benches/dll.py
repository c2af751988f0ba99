"""dll bench: lock from power-down release, then the locked line's phase error and DNL."""

import os
import sys

import measure
import model
from jitter import element_jitter
from puftick_sim import COUNTER_LAG, LSB, PERIOD, TAPS, Run, SimError, edge_source, figure, main_guard, read_raw, run_ngspice

RELEASE = 2e-9
MEASURED_CYCLES = 10
LOCK_LIMIT = 23e-12

# The measured cycles run from 107 to 132 ns. The slowest lock (ss_hot, extracted array)
# comes within 5 ps of its settled error at 86 ns, and the pump's dump node, which settles
# over about 30 ns after lock, still moves the error by about 1.5 ps across them. The
# events keep their phase to the reference.
MEASURE_END = 132e-9
START_EVENT = 134.02e-9
STOP_EVENT = 135.33e-9

# the record ends once the stop row's clock has risen
ROW_CLOCK_SPAN = 1.2e-9

# A mismatch sample starts awake, from its operating point at the control that a line-only
# search finds for it, so its record holds the settling and not the acquisition, which the
# corner runs show. Released from power-down instead, its dump node swung by 250 mV and its
# error still drifted by 2 ps over the measured cycles. The empty line's first comparison
# pumps the control up by 60 mV, and the error is back within 0.3 ps of settled after 14
# periods, so 15 periods of settling precede the 10 measured ones. The events move with them
# by whole periods.
SAMPLE_SHIFT = 27 * PERIOD
SEARCH_CONTROLS = (0.76, 0.66)
SEARCH_RUNS = 3
SEARCH_STOP = 4.5e-9

# Halving the step from 5 to 2.5 ps moves the static phase error by less than 1 ps at ff_cold,
# where 20 ps read 9.6 ps short of it.
MAX_STEP = 5e-12

# The macro stops the pfd's lock samplers once its logic raises ready. This bench has no logic,
# so it stops them itself after the approach that it reads the lock window from.
SAMPLER_STOP = 100e-9

# rms decision offset of one latch, the latch_offset row's limit
# It is drawn for each latch of a mismatch sample, never simulated in this bench.
LATCH_OFFSET_SIGMA = 3.0e-12


def tap_node(k, side):
    return f"xcore.xarray.tap{k}_{side}"


class Timing:
    """Release, measured cycles and events of one record, the corners' or a sample's."""

    def __init__(self, sample):
        shift = SAMPLE_SHIFT if sample else 0.0
        self.release = 0.0 if sample else RELEASE
        self.measure_end = MEASURE_END - shift
        self.start_event = START_EVENT - shift
        self.stop_event = STOP_EVENT - shift
        self.sampler_stop = SAMPLER_STOP - shift
        self.stop_time = self.stop_event + ROW_CLOCK_SPAN


def deck(run, timing, control=None):
    vdd = run.vdd
    start = " ".join(f"therm_start{k}" for k in range(TAPS))
    stop = " ".join(f"therm_stop{k}" for k in range(TAPS))
    taps = " ".join(f"v({tap_node(k, 'p')}) v({tap_node(k, 'n')})" for k in range(TAPS))
    saved = (f"v(xcore.xarray.line_p) v(xcore.xarray.line_n) {taps} v(xcore.vctrl) v(xcore.xcp.dump) "
             "v(xcore.row_start) v(xcore.row_stop) v(lock_a) v(lock_b) "
             "v(xcore.refd_p) v(xcore.refd_n) v(xcore.fb_p) v(xcore.fb_n) v(clk_logic)")
    return "\n".join([
        "* puftick dll bench",
        run.includes("puftick_core"),
        "vsupply supply 0 {vdd}",
        "rsupply supply vdd 0.5",
        f"vreference reference 0 pulse(0 {vdd} 0.95n 100p 100p 1.15n 2.5n)",
        "rreference reference clk_ref 50",
        edge_source("vpd", "pd_source", [timing.release], vdd, start_high=True) if control is None else "vpd pd_source 0 0",
        "rpd pd_source pd 50",
        edge_source("vstart", "start_source", [timing.start_event], vdd),
        "rstart start_source start 50",
        edge_source("vstop", "stop_source", [timing.stop_event], vdd),
        "rstop stop_source stop 50",
        edge_source("vready", "ready", [timing.sampler_stop], vdd),
        # An awake start leaves each event latch where its operating point put it, set in some
        # samples, so the record opens with a re-arm.
        "vrearm rearm_low 0 0" if control is None else f"vrearm rearm_low 0 pwl(0 {vdd} 1n {vdd} 1.1n 0)",
        "xrearm_start rearm_start rearm_low vdd 0 sg13g2_buf_1",
        "xrearm_stop rearm_stop rearm_low vdd 0 sg13g2_buf_1",
        "xcore clk_ref start stop pd clk_logic flag_start flag_stop lock_a lock_b",
        f"+ {start}",
        f"+ {stop}",
        "+ rearm_start rearm_stop ready vdd 0 puftick_core",
        f".ic v(xcore.vctrl)={control:.4f}" if control is not None else "",
        f".save {saved}",
        ".control",
        "set num_threads=1",
        f"tran {MAX_STEP * 1e12:g}p {timing.stop_time * 1e9:.2f}n",
        f"write {run.path('dll.raw')} {saved}",
        ".endc",
        ".end",
        "",
    ])


def search_deck(run, control):
    """The array's line alone behind the reference input, at a held control, its rows precharged."""
    vdd = run.vdd
    start = " ".join(f"therm_start{k}" for k in range(TAPS))
    stop = " ".join(f"therm_stop{k}" for k in range(TAPS))
    last = f"v(xarray.tap{TAPS - 1}_p)"
    saved = f"v(xarray.line_p) {last}"
    return "\n".join([
        "* puftick dll bench, line search",
        run.includes(),
        f"vsupply vdd 0 {vdd}",
        f"vreference reference 0 pulse(0 {vdd} 0.95n 100p 100p 1.15n 2.5n)",
        "rreference reference clk_ref 50",
        "vpd pd 0 0",
        "xclkin clk_ref pd ref_p ref_n clk_logic vdd 0 puftick_clkin",
        "cclk_logic clk_logic 0 10f",
        f"vcontrol control 0 {control:.4f}",
        "rcontrol control vctrl 1",
        "xbias vctrl pd vbn vbp vdd 0 puftick_bias",
        "vrow row 0 0",
        "xarray ref_p ref_n vbp vbn row row refd_p refd_n fb_p fb_n",
        f"+ {start}",
        f"+ {stop}",
        "+ vdd 0 puftick_array",
        *[f"c{name} {name} 0 2f" for name in (start + " " + stop).split()],
        ".control",
        "set num_threads=1",
        f"save {saved}",
        f"tran 20p {SEARCH_STOP * 1e9:.2f}n",
        f"meas tran line_delay trig v(xarray.line_p) val={vdd / 2:.4f} rise=1 targ {last} val={vdd / 2:.4f} rise=1",
        ".endc",
        ".end",
        "",
    ])


def line_delay(run, control, index):
    """Line input to tap 31 at a held control, rising, or None where the edge did not reach the tap."""
    log = run_ngspice(run, f"search{index}", search_deck(run, control))
    with open(log) as handle:
        for line in handle:
            words = line.split()
            if len(words) >= 3 and words[0] == "line_delay" and words[1] == "=":
                try:
                    return float(words[2])
                except ValueError:
                    return None
    return None


def lock_control(run):
    """Control for a line delay of one period, secant steps on the inverse delay from two fixed
    controls, held within 60 mV a step as in the cp bench, over a fixed count of runs."""
    points = []
    control = SEARCH_CONTROLS[0]
    for index in range(SEARCH_RUNS):
        if index < len(SEARCH_CONTROLS):
            control = SEARCH_CONTROLS[index]
        delay = line_delay(run, control, index)
        if delay is None or delay <= 0:
            raise SimError(f"the line search saw no edge at tap {TAPS - 1} at {control:.3f} V")
        points.append((control, 1 / delay - 1 / PERIOD))
        control = secant(points)
    print(f"line search: {', '.join(f'{c:.4f} V' for c, _ in points)}, loop starts at {control:.4f} V", file=sys.stderr)
    return control


def secant(points, step=0.06):
    """Next control from the last two (control, inverse delay error) points, held within step of the last."""
    if len(points) < 2:
        return points[-1][0]
    (first, first_error), (last, last_error) = points[-2], points[-1]
    following = last
    if abs(last_error - first_error) > 1e6:
        following = last - last_error * (last - first) / (last_error - first_error)
    return min(max(following, last - step), last + step)


def lock_readings(time, wave, refd, feedback, vdd, until):
    """Error at the pfd of each feedback edge, and whether both samplers read it in window.

    Each sampler's register takes its latch's decision at the falling edge of its own
    clock and holds it for a period, so it is read 0.85 of a period after the rising edge.
    Readings stop at until, when the samplers are stopped.
    """
    errors = []
    readings = []
    for edge in feedback:
        reference = min(refd, key=lambda t: abs(t - edge))
        late = max(edge, reference) + 0.85 * PERIOD
        if late > min(time[-1], until):
            break
        lock_a = measure.level_at(time, wave["v(lock_a)"], reference + 0.85 * PERIOD)
        lock_b = measure.level_at(time, wave["v(lock_b)"], edge + 0.85 * PERIOD)
        errors.append(edge - reference)
        readings.append(lock_a > vdd / 2 and lock_b > vdd / 2)
    return errors, readings


def main():
    run = Run()
    # PUFTICK_DLL_SEED runs one sample path at a corner while designing, where signoff sim draws none
    seed = os.environ.get("SIGNOFF_SEED") or os.environ.get("PUFTICK_DLL_SEED", "")
    sample = bool(seed)
    timing = Timing(sample)
    control = lock_control(run) if sample else None
    run_ngspice(run, "dll", deck(run, timing, control))
    wave = read_raw(run.path("dll.raw"))
    time = wave["time"]
    vdd = run.vdd
    band = 0.2 * vdd
    measure_end = timing.measure_end

    def edges(positive, negative):
        return measure.crossings(time, measure.difference(wave[positive], wave[negative]), band=band,
                                 after=timing.release)

    line_in = edges("v(xcore.xarray.line_p)", "v(xcore.xarray.line_n)")
    taps = [edges(f"v({tap_node(k, 'p')})", f"v({tap_node(k, 'n')})") for k in range(TAPS)]
    line_out = taps[-1]
    errors = measure.phase_errors(line_in, line_out, PERIOD)
    pairs = [(line_in[n], errors[n]) for n in range(len(errors)) if line_in[n] < measure_end - PERIOD]
    if len(pairs) < MEASURED_CYCLES + 2:
        raise SimError("too few line edges")
    measured = pairs[-MEASURED_CYCLES:]
    failed = []

    figure("phase_error_ps", abs(measured[-1][1]) * 1e12)
    figure("settle_ps", measure.settle_spread([e for _, e in measured]) * 1e12)
    settled = measure.mean([e for _, e in measured])

    # lock time, loop gain and lock window come from the acquisition, which a sample leaves out
    margins = None
    if not sample:
        try:
            index = measure.settle_index([e for _, e in pairs], LOCK_LIMIT)
            figure("lock_ns", (pairs[index][0] - timing.release) * 1e9)
        except measure.MeasureError as error:
            failed.append(f"lock_ns: {error}")

        # small-signal gain, on the approach to the settled error
        try:
            figure("loop_gain", measure.loop_gain([e - settled for _, e in pairs], 5e-12, 200e-12))
        except measure.MeasureError as error:
            failed.append(f"loop_gain: {error}")

        # lock window, from the cycles of the approach that the samplers read in and out of it
        refd = edges("v(xcore.refd_p)", "v(xcore.refd_n)")
        feedback = edges("v(xcore.fb_p)", "v(xcore.fb_n)")
        every_error, _ = lock_readings(time, wave, refd, feedback, vdd, timing.stop_time)
        pfd_settled = measure.mean([e for e, t in zip(every_error, feedback) if measured[0][0] <= t <= measure_end])
        pfd_errors, in_window = lock_readings(time, wave, refd, feedback, vdd, timing.sampler_stop)
        margins = measure.window_margins(pfd_errors, in_window, pfd_settled)
        if not margins:
            raise SimError("the approach never left the lock window, so no edge of it was seen")
        for side, (inside, outside) in sorted(margins.items()):
            figure(f"window_margin_{side}_ps", inside * 1e12)
            figure(f"window_outside_{side}_ps", outside * 1e12)
        figure("window_margin_ps", min(inside for inside, _ in margins.values()) * 1e12)

    # arrival of each row clock, relative to its event pin
    # The schematic's spine is one node, so every latch of a row sees the same arrival. The
    # spread along the spine is the evin bench's row_clk_skew_ps until the array is extracted.
    arrivals = {}
    for row, event in (("start", timing.start_event), ("stop", timing.stop_event)):
        clock = measure.crossings(time, wave[f"v(xcore.row_{row})"], level=vdd / 2, after=event - 1e-9)
        if not clock:
            raise SimError(f"the {row} row clock never rose")
        arrivals[row] = [clock[0] - event] * TAPS

    # random decision offsets, only in a mismatch sample
    offsets = {"start": [0.0] * TAPS, "stop": [0.0] * TAPS}
    if sample:
        drawn = measure.latch_offsets(int(seed), 2 * TAPS, LATCH_OFFSET_SIGMA)
        offsets = {"start": drawn[:TAPS], "stop": drawn[TAPS:]}

    # bins of the measured periods
    bins = []
    row_bins = {}
    inner = []
    wrap = []
    latch_terms = []
    excess = []
    row_periods = []
    for entry, _ in measured:
        period_edges = []
        previous = entry
        for k in range(TAPS):
            # the edge is followed along the line, so a line far from lock still gives its taps
            later = [t for t in taps[k] if t > previous]
            if not later:
                raise SimError(f"tap {k} has no edge after {previous}")
            previous = later[0]
            period_edges.append(previous)
        following = [t for t in taps[0] if abs(t - period_edges[0] - PERIOD) < PERIOD / 4]
        if not following:
            raise SimError("no following period")
        excess.append(measure.first_excess(measure.element_delays(entry, period_edges)))
        row_periods.append((model.reference_before(entry), period_edges))
        for row in ("start", "stop"):
            plain = measure.dnl(period_edges, following[0], arrivals[row])
            values = measure.dnl(period_edges, following[0], arrivals[row], offsets[row])
            bins.extend(values)
            for k, value in enumerate(values):
                row_bins.setdefault((row, k), []).append(value)
            inner.extend(values[:-1])
            wrap.append(values[-1])
            latch_terms.extend(v - p for v, p in zip(values, plain))
    figure("dnl_lsb", abs(measure.worst(bins)))
    with open(run.path("dnl_bins.csv"), "w") as handle:
        handle.write("row,bin,dnl_lsb\n")
        for (row, k), values in sorted(row_bins.items()):
            handle.write(f"{row},{k},{measure.mean(values):.5f}\n")
    figure("dnl_inner_lsb", abs(measure.worst(inner)))
    figure("wrap_bin_lsb", measure.worst(wrap))
    figure("latch_dnl_lsb", abs(measure.worst(latch_terms)))
    figure("element0_excess_ps", measure.mean(excess) * 1e12)

    # dump node against vctrl over the measured cycles
    first = measured[0][0]
    dump = [d - c for t, d, c in zip(time, wave["v(xcore.xcp.dump)"], wave["v(xcore.vctrl)"]) if first <= t <= measure_end]
    figure("dump_offset_mv", abs(measure.mean(dump)) * 1e3)
    locked_control = measure.mean([c for t, c in zip(time, wave["v(xcore.vctrl)"]) if first <= t <= measure_end])
    figure("vctrl_lock_v", locked_control)

    # No row reads the jitter or the model's figures in a mismatch sample.
    if sample:
        for line in failed:
            print(f"not measured: {line}", file=sys.stderr)
        return

    # element jitter at the locked control, an estimate from .noise
    # A jitter run that fails leaves the jitter and the model's figures unmeasured, and their rows
    # failed, but keeps the transistor figures above, which do not depend on them.
    try:
        jitter = element_jitter(run, locked_control)
        figure("jitter_ps", jitter * 1e12)
    except SimError as error:
        jitter = None
        failed.append(f"jitter_ps, model_inl_lsb and model_precision_ps: {error}")

    # the model with this record's figures
    # its first-order loop enters its one-element lock window on the record's cycle
    try:
        gain, hold = measure.acquisition([e - settled for _, e in pairs], LSB)
    except measure.MeasureError as error:
        gain = None
        failed.append(f"model_inl_lsb and model_precision_ps: the model needs the acquisition ({error})")
    if gain is not None and jitter is not None:
        parameters = {"period_ps": PERIOD * 1e12, "loop_gain": gain, "hold_cycles": hold, "jitter_ps": jitter * 1e12,
                      "seed": model.SEED, "phase_error_ps": settled * 1e12,
                      "preset_delay_ps": (PERIOD + pairs[0][1]) * 1e12}
        for row in ("start", "stop"):
            parameters[f"tap_{row}_ps"], parameters[f"arrival_{row}_ps"] = model.tap_delays(row_periods, arrivals[row],
                                                                                   offsets[row])
        clock = measure.crossings(time, wave["v(clk_logic)"], level=vdd / 2, band=0.1 * vdd, after=first)
        # counter a changes a counter lag after the logic clock, in the routed logic
        parameters["clock_offset_ps"] = (model.clock_offset([t for t in clock if t <= measure_end],
                                                            parameters["tap_start_ps"][0]) + COUNTER_LAG * 1e12)
        parameters["window_early_ps"], parameters["window_late_ps"] = model.lock_windows(margins)
        inl, dnl, precision, record = model.linearity_and_precision(run.directory, parameters)
        figure("model_inl_lsb", abs(inl))
        figure("model_dnl_lsb", abs(dnl))
        figure("model_precision_ps", precision)
        print(f"model run: {len(record.codes)} codes, {record.cpu_seconds:.1f} CPU s", file=sys.stderr)

    for line in failed:
        print(f"not measured: {line}", file=sys.stderr)


if __name__ == "__main__":
    main_guard(main)

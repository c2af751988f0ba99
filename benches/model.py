"""Real-number model runs: parameter file, stimulus, codes, and the INL, precision and agreement figures."""

import math
import os
import random
import resource
import subprocess

import measure
from puftick_sim import PHASE_A, ROOT, SimError

TAPS = 32
CODES = 1024
PERIOD_PS = 2500.0
LSB_PS = PERIOD_PS / TAPS
RANGE_PS = CODES * LSB_PS

# the benches' reference source crosses mid-rail 50 ps into its 100 ps edge at 0.95 ns
REFERENCE_EDGE_PS = 1000.0

PULSE_PS = 1000.0
READY_LIMIT_PS = 600e3
TAIL_PS = 200e3

# a start every 36 periods carries stops 5 periods apart, past the stop channel's re-arm
STOP_PERIODS = 5
START_SPACING_PS = 36 * PERIOD_PS

DENSITY_HITS = 100
DENSITY_FINE = (4, 12, 20, 28)
PRECISION_INTERVALS = 16
PRECISION_TRIALS = 987
PRECISION_STEP = 610
PRECISION_GROUPS = 3
SEED = 1

SCALARS = ["period_ps", "arrival_start_ps", "arrival_stop_ps", "clock_offset_ps", "phase_error_ps", "loop_gain",
           "hold_cycles", "preset_delay_ps", "window_early_ps", "window_late_ps", "jitter_ps", "seed"]
ROWS = ["tap_start_ps", "tap_stop_ps"]

BENCH = """`timescale 1ps/1fs

module puftick_model_bench;

  logic       clk_ref = 1'b0, pd = 1'b0, start = 1'b0, stop = 1'b0;
  logic       ready, valid, over;
  logic [9:0] code;
  string      path, kind;
  integer     file, count;
  real        when, origin;

  puftick_model model (.*);

  // pd rises at 1 ps, so the logic's reset sees an edge even if the clock starts after release
  initial
    #1 pd = 1'b1;

  initial begin
    #(%(first)s);
    forever begin
      clk_ref = 1'b1;
      #(%(half)s) clk_ref = 1'b0;
      #(%(half)s);
    end
  end

  // the control logic's ports as a VCD file, for the routed logic's power deck
  string dump;
  initial
    if ($value$plusargs("vcd=%%s", dump)) begin
      $dumpfile(dump);
      $dumpvars(1, model.control);
    end

  always @(posedge ready)
    $display("ready %%.3f", $realtime);

  always @(posedge valid)
    $strobe("code %%.3f %%0d %%0d", $realtime, code, over);

  initial begin
    if (!$value$plusargs("events=%%s", path))
      $fatal(1, "bench: no event file, give +events=PATH");
    file = $fopen(path, "r");
    if (file == 0)
      $fatal(1, "bench: cannot open %%s", path);
    origin = 0.0;
    forever begin
      count = $fscanf(file, "%%f %%s\\n", when, kind);
      if (count != 2)
        $fatal(1, "bench: garbled or unfinished event file %%s", path);
      if (origin + when < $realtime)
        $fatal(1, "bench: event at %%f ps is out of order", when);
      #(origin + when - $realtime);
      if (kind == "release")
        pd = 1'b0;
      else if (kind == "start") begin
        start = 1'b1;
        start <= #(%(pulse)s) 1'b0;
      end else if (kind == "stop") begin
        stop = 1'b1;
        stop <= #(%(pulse)s) 1'b0;
      end else if (kind == "ready") begin
        while (ready !== 1'b1 && $realtime < origin + when + %(limit)s)
          @(posedge clk_ref);
        if (ready !== 1'b1) begin
          $display("bench: ready never rose");
          $finish(0);
        end
        @(posedge clk_ref);
        origin = $realtime;
      end else if (kind == "end") begin
        $display("end %%.3f", $realtime);
        $finish(0);
      end else
        $fatal(1, "bench: unknown event %%s", kind);
    end
  end

endmodule
"""


class ModelError(SimError):
    pass


# parameter file

def format_parameters(values):
    """Text of a parameter file: one name and its values a line."""
    names = set(values)
    missing = [n for n in SCALARS + ROWS if n not in names]
    unknown = sorted(names - set(SCALARS + ROWS))
    if missing or unknown:
        raise ModelError(f"parameters missing {missing}, unknown {unknown}")
    lines = []
    for name in SCALARS:
        value = values[name]
        if name == "seed":
            lines.append(f"seed {int(value)}")
        else:
            lines.append(f"{name} {_number(name, value):.6f}")
    for name in ROWS:
        row = values[name]
        if len(row) != TAPS:
            raise ModelError(f"{name} needs {TAPS} values, not {len(row)}")
        lines.append(f"{name} " + " ".join(f"{_number(name, v):.6f}" for v in row))
    return "\n".join(lines) + "\n"


def _number(name, value):
    value = float(value)
    if not math.isfinite(value):
        raise ModelError(f"{name} is {value}")
    return value


def read_parameters(path):
    """A parameter file as a dict, scalars as floats and rows as lists."""
    values = {}
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            words = line.split()
            if not words or words[0].startswith("#"):
                continue
            name = words[0]
            if name not in SCALARS + ROWS or name in values:
                raise ModelError(f"{path} line {number}: unexpected {name}")
            try:
                numbers = [float(w) for w in words[1:]]
            except ValueError:
                raise ModelError(f"{path} line {number}: not a number")
            if len(numbers) != (TAPS if name in ROWS else 1):
                raise ModelError(f"{path} line {number}: {len(numbers)} values for {name}")
            values[name] = numbers if name in ROWS else numbers[0]
    format_parameters(values)
    return values


def code_edges(values, row):
    """Pin time of each tap's code edge after a reference pin edge, at lock, in ps."""
    edges = []
    total = 0.0
    for delay in values[f"tap_{row}_ps"]:
        total += delay
        edges.append(total - values[f"arrival_{row}_ps"])
    return edges


# runs

def compile_model(directory):
    bench = os.path.join(directory, "puftick_model_bench.sv")
    with open(bench, "w") as handle:
        handle.write(BENCH % {"first": f"{REFERENCE_EDGE_PS:.3f}", "half": f"{PERIOD_PS / 2:.3f}",
                              "pulse": f"{PULSE_PS:.3f}", "limit": f"{READY_LIMIT_PS:.3f}"})
    target = os.path.join(directory, "puftick_model.vvp")
    sources = [os.path.join(ROOT, "model", "puftick_model.sv"), os.path.join(ROOT, "rtl", "puftick_ctrl.sv"), bench]
    result = subprocess.run(["iverilog", "-g2012", "-o", target] + sources, capture_output=True, text=True)
    if result.returncode != 0:
        raise ModelError("iverilog failed on the model:\n" + result.stdout + result.stderr)
    return target


class Record:
    """What one model run printed: ready edges, codes as (time, code, over), its end and CPU time."""

    def __init__(self):
        self.ready = []
        self.codes = []
        self.end = None
        self.notes = []
        self.cpu_seconds = 0.0


def parse_output(text):
    record = Record()
    for line in text.splitlines():
        words = line.split()
        if not words:
            continue
        try:
            if line.startswith("VCD info: dumpfile "):
                continue
            if words[0] == "model:":
                record.notes.append(line.strip())
            elif words[0] == "ready" and len(words) == 2:
                record.ready.append(float(words[1]))
            elif words[0] == "code" and len(words) == 4:
                code, over = int(words[2]), int(words[3])
                if not 0 <= code < CODES or over not in (0, 1):
                    raise ValueError
                record.codes.append((float(words[1]), code, over))
            elif words[0] == "end" and len(words) == 2 and record.end is None:
                record.end = float(words[1])
            else:
                raise ValueError
        except ValueError:
            raise ModelError(f"unparsed model output: {line.strip()}")
    if record.end is None:
        raise ModelError("the model run ended before its last event")
    if not record.notes:
        raise ModelError("the model printed no note of its jitter")
    return record


def run_model(directory, name, values, events, vvp=None, arguments=()):
    """Writes the parameters and events of one run into directory, runs the model and reads it."""
    if vvp is None:
        vvp = compile_model(directory)
    parameters = os.path.join(directory, name + ".params")
    stimulus = os.path.join(directory, name + ".events")
    log = os.path.join(directory, name + ".log")
    with open(parameters, "w") as handle:
        handle.write(format_parameters(values))
    with open(stimulus, "w") as handle:
        for when, kind in events:
            handle.write(f"{when:.3f} {kind}\n")
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    result = subprocess.run(["vvp", "-n", vvp, f"+params={parameters}", f"+events={stimulus}", *arguments],
                            capture_output=True, text=True, cwd=directory)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    with open(log, "w") as handle:
        handle.write(result.stdout + result.stderr)
    if result.returncode != 0:
        raise ModelError(f"the model exited {result.returncode}: " + (result.stdout + result.stderr).strip()[-600:])
    record = parse_output(result.stdout)
    record.cpu_seconds = (after.ru_utime + after.ru_stime) - (before.ru_utime + before.ru_stime)
    for note in record.notes:
        print(note, flush=True)
    return record


# stimulus

def density_stimulus(phase_ps, hits, offset_ps):
    """Stops spread evenly over the range after starts at one phase. Returns the events from
    offset_ps, the interval of each stop and the record's length.

    Each stop phase in the period is taken at every period of the range, on starts whose
    stops lie STOP_PERIODS apart. Consecutive stops then give the logic the same
    thermometer word, which the encoder does not evaluate again, and that keeps the run
    within its CPU time.
    """
    phases = TAPS * hits
    events = []
    intervals = []
    slot = 0
    for index in range(phases):
        shift = (index + 0.5) * PERIOD_PS / phases
        for first in range(STOP_PERIODS):
            start = offset_ps + slot * START_SPACING_PS + phase_ps
            slot += 1
            events.append((start, "start"))
            for period in range(first, TAPS, STOP_PERIODS):
                interval = shift + period * PERIOD_PS
                events.append((start + interval, "stop"))
                intervals.append(interval)
    return events, intervals, slot * START_SPACING_PS


def precision_stimulus(intervals_ps, trials, step, dither, seed, offset_ps):
    """Each interval from starts at shifted-lattice phases over the period, dithered over one LSB.

    Point i of a lattice of trials points lies at phase (i mod 32 + frac(i/trials + a)) LSB
    with dither frac(i step/trials + b) LSB, a and b drawn from the seed for each group and
    interval. Its rms converges about as 1/trials where independent draws give 1/sqrt(trials),
    so 987 points hold the ideal quantiser's 31.9 ps within 0.1 ps. Intervals go to starts in
    groups whose stops lie 15 ns apart or more.
    """
    draw = random.Random(seed)
    groups = [list(range(g, len(intervals_ps), PRECISION_GROUPS)) for g in range(PRECISION_GROUPS)]
    phase_shift = [draw.random() for _ in groups]
    dither_shift = [draw.random() for _ in intervals_ps]
    events = []
    stops = []
    slot = 0
    for trial in range(trials):
        for group, members in enumerate(groups):
            if not members:
                continue
            phase = ((trial % TAPS) + (trial / trials + phase_shift[group]) % 1.0) * LSB_PS
            start = offset_ps + slot * START_SPACING_PS + phase
            slot += 1
            events.append((start, "start"))
            for index in members:
                shift = (trial * step / trials + dither_shift[index]) % 1.0 if dither else 0.0
                interval = intervals_ps[index] + shift * LSB_PS
                events.append((start + interval, "stop"))
                stops.append((index, interval))
    return events, stops, slot * START_SPACING_PS


def intervals_over_range(count):
    return [(k + 0.5) * RANGE_PS / count for k in range(count)]


def density_phases(values):
    """Start phases at the middle of four start-row bins, after a reference edge."""
    edges = code_edges(values, "start")
    return [((edges[fine - 1] + edges[fine]) / 2) % values["period_ps"] for fine in DENSITY_FINE]


# measurements

def density_linearity(codes, stops):
    """DNL and INL in LSB of one code-density record, from the codes of stops spread evenly over
    the range. Expected hits are the ideal 78.125 ps LSB's share of the stops, with no fit: the
    loop makes the period exact, so a gain or offset error is a fault to show. The lowest and
    highest codes seen are partial bins and are left out; a code flagged over is not counted.
    """
    if stops <= 0 or not codes:
        raise measure.MeasureError("no codes")
    hits = {}
    for code, over in codes:
        if over:
            continue
        hits[code] = hits.get(code, 0) + 1
    if len(hits) < 3:
        raise measure.MeasureError("too few codes for a density")
    low, high = min(hits), max(hits)
    expected = stops * LSB_PS / RANGE_PS
    dnl = [hits.get(code, 0) / expected - 1.0 for code in range(low + 1, high)]
    inl = []
    total = 0.0
    for value in dnl:
        total += value
        inl.append(total)
    return dnl, inl


def spread(errors):
    """rms of the errors about their mean."""
    if len(errors) < 2:
        raise measure.MeasureError("too few conversions for a spread")
    middle = measure.mean(errors)
    return math.sqrt(sum((e - middle) ** 2 for e in errors) / len(errors))


def conversion_error(code, interval_ps):
    """Code times the LSB less the interval, wrapped into half the range, in ps."""
    error = code * LSB_PS - interval_ps
    return (error + RANGE_PS / 2) % RANGE_PS - RANGE_PS / 2


def precision(stops, codes):
    """rms single-shot error of each interval, about its own mean error, and the worst of them.

    The mean error of an interval is its accuracy (the rows' offset and INL), so it is
    removed; what remains is quantisation of both edges, jitter and DNL met at random phase.
    """
    if len(stops) != len(codes):
        raise measure.MeasureError(f"{len(stops)} stops but {len(codes)} codes")
    errors = {}
    for (index, interval), (code, _) in zip(stops, codes):
        errors.setdefault(index, []).append(conversion_error(code, interval))
    values = [spread(errors[index]) for index in sorted(errors)]
    return values, measure.worst(values)


def agreement(model_codes, transistor_codes):
    """Worst circular difference, in LSB, between the model's and the transistors' codes."""
    if len(model_codes) != len(transistor_codes) or not model_codes:
        raise measure.MeasureError("one model code for each transistor code is needed")
    differences = []
    for model, transistor in zip(model_codes, transistor_codes):
        if model is None or transistor is None:
            raise measure.MeasureError("a conversion has no code")
        differences.append(measure.code_error(model, transistor))
    return max(abs(d) for d in differences)


def pair_in_order(record, count):
    """Codes of a run whose every stop converts, in stop order."""
    if len(record.codes) != count:
        raise ModelError(f"{count} stops but {len(record.codes)} codes")
    return [(code, over) for _, code, over in record.codes]


def write_linearity(path, codes, dnl, inl):
    """DNL and INL of each code of one density record, for the datasheet's plot."""
    low = min(code for code, over in codes if not over)
    with open(path, "w") as handle:
        handle.write("code,dnl_lsb,inl_lsb\n")
        for index, (step, total) in enumerate(zip(dnl, inl)):
            handle.write(f"{low + 1 + index},{step:.5f},{total:.5f}\n")


# the two figures of the dll bench

def linearity_and_precision(directory, values, hits=DENSITY_HITS, trials=PRECISION_TRIALS,
                            intervals=None, dither=True, phases=None):
    """One model run: a code-density record at each start phase, then the precision sweep.

    Returns the worst INL and DNL over the phases (sign kept), the worst precision in ps,
    and the run's record. With no phases or no intervals, that part is not run and its
    figures are None.
    """
    if intervals is None:
        intervals = intervals_over_range(PRECISION_INTERVALS)
    if phases is None:
        phases = density_phases(values)
    events = [(1000.0, "release"), (1000.0, "ready")]
    offset = 0.0
    sections = []
    for phase in phases:
        section, stops, length = density_stimulus(phase, hits, offset)
        events += section
        sections.append(len(stops))
        offset += length
    precision_stops = []
    if intervals:
        section, precision_stops, length = precision_stimulus(intervals, trials, PRECISION_STEP, dither, SEED, offset)
        events += section
        offset += length
    events.append((offset + TAIL_PS, "end"))
    record = run_model(directory, "model", values, events)
    codes = pair_in_order(record, sum(sections) + len(precision_stops))

    inl_worst = []
    dnl_worst = []
    first = 0
    for count in sections:
        section = codes[first:first + count]
        dnl, inl = density_linearity(section, count)
        if not inl_worst or abs(measure.worst(inl)) > max(abs(v) for v in inl_worst):
            write_linearity(os.path.join(directory, "model_linearity.csv"), section, dnl, inl)
        inl_worst.append(measure.worst(inl))
        dnl_worst.append(measure.worst(dnl))
        first += count
    worst_precision = precision(precision_stops, codes[first:])[1] if intervals else None
    if not sections:
        return None, None, worst_precision, record
    return measure.worst(inl_worst), measure.worst(dnl_worst), worst_precision, record


# parameters from a bench's record

def ideal_line(phase_error_ps):
    """Parameters of a line of equal elements whose settled delay is one period plus phase_error_ps,
    without jitter: the row clocks 300 ps after their event pins, tap 0's code edge 100 ps after the
    reference pin and counter a changing PHASE_A LSB after it, as the logic expects."""
    element = (PERIOD_PS + phase_error_ps) / TAPS
    arrival = 300.0
    row = [arrival + 100.0] + [element] * (TAPS - 1)
    return {"period_ps": PERIOD_PS, "tap_start_ps": list(row), "tap_stop_ps": list(row), "arrival_start_ps": arrival,
            "arrival_stop_ps": arrival, "clock_offset_ps": PHASE_A * LSB_PS, "phase_error_ps": phase_error_ps,
            "loop_gain": 0.3, "hold_cycles": 0.0, "preset_delay_ps": 1280.0, "window_early_ps": LSB_PS,
            "window_late_ps": LSB_PS, "jitter_ps": 0.0, "seed": SEED}


def reference_before(when, first=REFERENCE_EDGE_PS * 1e-12, period=PERIOD_PS * 1e-12):
    """The latest reference pin crossing at or before when, in s."""
    if when < first:
        raise measure.MeasureError(f"{when} s is before the first reference edge")
    return first + math.floor((when - first) / period + 1e-9) * period


def tap_delays(periods, arrivals, offsets=None):
    """The model's tap delays of one row and its clock arrival, in ps, over locked periods.

    periods holds, for each period, its reference pin crossing and the 32 rising tap
    crossings, in s. A latch whose clock arrives d after the event pin and needs its tap
    risen o before it reads high has its code edge at tap - d + o in pin time, as in the
    dll bench's DNL. The model takes one arrival for the row, their mean, so its first
    delay runs from the reference pin to tap 0's code edge plus that arrival.
    """
    if not periods:
        raise measure.MeasureError("no periods")
    if offsets is None:
        offsets = [0.0] * TAPS
    if len(arrivals) != TAPS or len(offsets) != TAPS:
        raise measure.MeasureError(f"one arrival and one offset for each of {TAPS} taps are needed")
    arrival = measure.mean(arrivals)
    sums = [0.0] * TAPS
    for reference, edges in periods:
        if len(edges) != TAPS:
            raise measure.MeasureError(f"{len(edges)} tap edges, not {TAPS}")
        seen = [t - d + o for t, d, o in zip(edges, arrivals, offsets)]
        delays = [seen[0] + arrival - reference] + [b - a for a, b in zip(seen, seen[1:])]
        if min(delays) <= 0.0:
            raise measure.MeasureError("taps out of order")
        sums = [s + d for s, d in zip(sums, delays)]
    return [s / len(periods) * 1e12 for s in sums], arrival * 1e12


def clock_offset(clock_edges, first_delay_ps, period=PERIOD_PS * 1e-12):
    """Logic clock's rising edge after tap 0's code edge, in ps, within half a period either way.

    Each clock edge is taken after its latest reference pin crossing, and first_delay_ps is
    the start row's first tap delay.
    """
    if not clock_edges:
        raise measure.MeasureError("no clock edges")
    delays = [t - reference_before(t) for t in clock_edges]
    # edges a hair either side of a reference crossing would average to half a period
    guide = delays[0]
    delays = [d - period * round((d - guide) / period) for d in delays]
    offset = measure.mean(delays) * 1e12 - first_delay_ps
    return (offset + PERIOD_PS / 2) % PERIOD_PS - PERIOD_PS / 2


def lock_windows(margins):
    """Early and late window margins in ps, midway in the dll bench's (inside, outside) bounds.

    A side that the approach never left is taken one element from the settled error, the
    delay of the replica element behind each sampler.
    """
    windows = []
    for side in ("early", "late"):
        if side in margins:
            inside, outside = margins[side]
            windows.append(0.5 * (inside + outside) * 1e12)
        else:
            windows.append(LSB_PS)
    return windows

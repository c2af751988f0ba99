"""Measurements of the puftick benches: edges, phase error, loop gain, DNL and codes."""

import math
import random


class MeasureError(ValueError):
    pass


def difference(first, second):
    if len(first) != len(second):
        raise MeasureError("vectors of unequal length")
    return [a - b for a, b in zip(first, second)]


def crossings(time, values, level=0.0, rising=True, band=0.0, after=None):
    """Interpolated times at which values cross level in one direction.

    A crossing counts only once the signal has been beyond level by band on
    the other side, so that ringing near the level gives one edge.
    """
    if len(time) != len(values):
        raise MeasureError("time and values differ in length")
    if len(time) < 2:
        raise MeasureError("too few points")
    sign = 1.0 if rising else -1.0
    found = []
    armed = sign * (values[0] - level) < -band
    for index in range(1, len(time)):
        previous = sign * (values[index - 1] - level)
        present = sign * (values[index] - level)
        if not armed:
            armed = present < -band
            continue
        if previous < 0.0 <= present:
            share = -previous / (present - previous)
            t = time[index - 1] + share * (time[index] - time[index - 1])
            if after is None or t >= after:
                found.append(t)
            armed = False
    return found


def phase_errors(input_edges, output_edges, period):
    """Line delay of each identified edge less one period."""
    count = min(len(input_edges), len(output_edges))
    if count == 0:
        raise MeasureError("no edge pairs")
    return [output_edges[n] - input_edges[n] - period for n in range(count)]


def loop_gain(errors, low, high):
    """Share of the phase error removed per cycle, median over cycles within [low, high]."""
    ratios = []
    for present, following in zip(errors, errors[1:]):
        if low <= abs(present) <= high and present * following > 0:
            ratios.append(following / present)
    if len(ratios) < 3:
        raise MeasureError(f"only {len(ratios)} cycles between {low} and {high}")
    ratios.sort()
    middle = len(ratios) // 2
    median = ratios[middle] if len(ratios) % 2 else 0.5 * (ratios[middle - 1] + ratios[middle])
    return 1.0 - median


def acquisition(errors, window):
    """Gain and dead time of a first-order loop that enters the window on the cycle the record does.

    errors are the deviations from the settled error, from the first cycle after release. The
    gain is that of the final approach, from the last cycle beyond twice the window to the last
    entry into the window: a first-order loop of gain g holds e (1 - g)^n after n cycles, and the
    gain puts its crossing of the window half a cycle ahead of the record's entry. The dead time
    is the number of cycles that such a loop must hold its first error so that, started from it,
    it enters the window on the same cycle. A line that starts slowly from its preset, as a delay
    insensitive to its control there does, shows as dead time.
    """
    entry = settle_index(errors, window)
    first = abs(errors[0])
    if entry == 0 or first <= 2 * window:
        raise MeasureError(f"the error starts within twice the window of {window}, so no acquisition is recorded")
    approach = max(n for n in range(entry) if abs(errors[n]) > 2 * window)
    gain = 1.0 - (window / abs(errors[approach])) ** (1.0 / (entry - approach - 0.5))
    hold = entry - 0.5 - math.log(window / first) / math.log(1.0 - gain)
    # the entry is known to a cycle, so a dead time within a cycle below none is none
    if hold < -1.0:
        raise MeasureError(f"the record enters the window {-hold:.1f} cycles ahead of its final approach's loop")
    return gain, max(hold, 0.0)


def settle_index(errors, limit):
    """First index from which every error stays within limit."""
    index = len(errors)
    while index > 0 and abs(errors[index - 1]) <= limit:
        index -= 1
    if index == len(errors):
        raise MeasureError(f"the error never settles within {limit}")
    return index


def entry_time(time, values, target, band):
    """Time from which values stay within band of target to the end of the record, interpolated
    at the band's edge."""
    if len(time) != len(values):
        raise MeasureError("time and values differ in length")
    if len(time) < 2:
        raise MeasureError("too few points")
    if band <= 0.0:
        raise MeasureError("the band must be positive")
    index = len(values)
    while index > 0 and abs(values[index - 1] - target) <= band:
        index -= 1
    if index == len(values):
        raise MeasureError(f"the record ends outside {band} of {target}")
    if index == 0:
        raise MeasureError(f"the record starts within {band} of {target}, so no entry is recorded")
    outside = values[index - 1] - target
    inside = values[index] - target
    edge = band if outside > 0.0 else -band
    share = (outside - edge) / (outside - inside)
    return time[index - 1] + share * (time[index] - time[index - 1])


def dnl(tap_edges, next_first_edge, arrivals=None, offsets=None):
    """DNL of each bin in LSB, the last bin closing on the next period's first tap.

    tap_edges are the rising crossings of the taps in one period. A latch whose
    clock arrives late by d samples its tap d early, so its code edge moves by -d.
    A latch that needs its tap risen o before it reads high moves its code edge by +o.
    """
    count = len(tap_edges)
    if count < 2:
        raise MeasureError("too few taps")
    if arrivals is None:
        arrivals = [0.0] * count
    if offsets is None:
        offsets = [0.0] * count
    if len(arrivals) != count or len(offsets) != count:
        raise MeasureError("one arrival and one offset for each tap are needed")
    edges = [t - d + o for t, d, o in zip(tap_edges, arrivals, offsets)]
    closing = next_first_edge - arrivals[0] + offsets[0]
    bins = [edges[k + 1] - edges[k] for k in range(count - 1)] + [closing - edges[-1]]
    lsb = (closing - edges[0]) / count
    if lsb <= 0.0:
        raise MeasureError("taps out of order")
    return [width / lsb - 1.0 for width in bins]


def element_delays(line_edge, tap_edges):
    """Delay of each element: line input to tap 0, then tap to tap."""
    edges = [line_edge] + list(tap_edges)
    delays = [later - earlier for earlier, later in zip(edges, edges[1:])]
    if len(delays) < 2 or min(delays) <= 0.0:
        raise MeasureError("taps out of order")
    return delays


def first_excess(delays):
    """Element 0's delay less the mean of the others."""
    if len(delays) < 2:
        raise MeasureError("too few elements")
    return delays[0] - mean(delays[1:])


def latch_offsets(seed, count, sigma):
    """Decision offsets drawn for count latches, repeatable for one seed."""
    if seed is None or sigma < 0.0:
        raise MeasureError("a seed and a non-negative sigma are needed")
    draw = random.Random(seed)
    return [draw.gauss(0.0, sigma) for _ in range(count)]


def settle_spread(errors):
    """Largest departure of an error from the mean of all of them."""
    middle = mean(errors)
    return max(abs(e - middle) for e in errors)


def window_margins(errors, in_window, settled):
    """Bounds on the distance from the settled error to the lock window's edge, for each side seen.

    A side is seen when some cycle read out of window on it. Its edge lies beyond the
    farthest error read in window short of the nearest such error, and within that
    nearest one, so each side gives (inside, outside) distances. Early is the feedback
    ahead of the reference.
    """
    if len(errors) != len(in_window):
        raise MeasureError("one reading for each error is needed")
    margins = {}
    for side, sign in (("early", -1.0), ("late", 1.0)):
        outside = [sign * (e - settled) for e, ok in zip(errors, in_window) if not ok and sign * (e - settled) > 0.0]
        if not outside:
            continue
        edge = min(outside)
        inside = [sign * (e - settled) for e, ok in zip(errors, in_window) if ok and 0.0 < sign * (e - settled) < edge]
        margins[side] = (max(inside, default=0.0), edge)
    return margins


def worst(values):
    """The value of largest magnitude, sign kept."""
    if not values:
        raise MeasureError("nothing to pick from")
    return max(values, key=abs)


def ideal_code(start, stop, zero, lsb, bits=10):
    """An ideal quantiser applied to both edges, modulo the code range."""
    code = math.floor((stop - zero) / lsb) - math.floor((start - zero) / lsb)
    return code % (1 << bits)


def code_zero(tap_edge, aperture, insertions):
    """Event time at which the converter's code steps, from a tap's rising crossing.

    A latch reads the tap as risen once its clock arrives aperture after the
    crossing (aperture is negative for a latch that resolves ahead of its clock
    edge), and each row's clock lags its event pin by its insertion delay. The
    two rows share one zero at their mean insertion.
    """
    return tap_edge + aperture - mean(insertions)


def phase(t, zero, lsb):
    """Position of t within its quantiser bin, 0 to 1."""
    if lsb <= 0.0:
        raise MeasureError("bin width must be positive")
    return ((t - zero) / lsb) % 1.0


def code_error(code, ideal, bits=10):
    """Circular difference code - ideal, in LSB."""
    span = 1 << bits
    return (code - ideal + span // 2) % span - span // 2


def level_at(time, values, when):
    """Linear interpolation of values at one time."""
    if not time[0] <= when <= time[-1]:
        raise MeasureError(f"{when} lies outside the record")
    low, high = 0, len(time) - 1
    while high - low > 1:
        middle = (low + high) // 2
        if time[middle] <= when:
            low = middle
        else:
            high = middle
    if time[high] == time[low]:
        return values[low]
    share = (when - time[low]) / (time[high] - time[low])
    return values[low] + share * (values[high] - values[low])


def read_bits(levels, vdd):
    """Logic levels to an integer, least significant first; a level near mid-rail is garbled."""
    value = 0
    for index, level in enumerate(levels):
        if level > 0.7 * vdd:
            value |= 1 << index
        elif level >= 0.3 * vdd:
            raise MeasureError(f"bit {index} at {level:.3f} V is neither high nor low")
    return value


def mean(values):
    if not values:
        raise MeasureError("mean of nothing")
    return sum(values) / len(values)


def owner(when, stops, latency):
    """The latest stop at least one latency before a valid pulse, or None."""
    earlier = [stop for stop in stops if stop <= when - latency]
    return max(earlier) if earlier else None

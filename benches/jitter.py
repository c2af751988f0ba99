"""Jitter of one element: .noise at the operating point of its output crossing, over the crossing's slew."""

import math
import re

import measure
from puftick_sim import LSB, PERIOD, SimError, read_raw, run_ngspice

# noise band
# The tap gathers noise charge while it slews, for about one element delay from the input
# crossing to its own. Above the tap's pole its spectrum falls as 1/f^2, and that integrated
# from 1/(2 pi^2 t) up is what white current leaves on a capacitor in a time t, so the band
# starts there for t = 78.125 ps. Below it the frozen operating point's conductance, which the
# slewing tap never settles against, sets the spectrum. The band stops at 100 GHz, where the
# quasi-static device models lose their meaning and the spectrum flattens.
BAND = (1.0 / (2.0 * math.pi ** 2 * LSB), 100e9)

# the same spectrum from the DLL's loop bandwidth (about 15 MHz at a loop gain of 0.24 per
# 2.5 ns cycle), which counts the frozen point's slow noise in full and so overstates it
WIDE_BAND = (15e6, 100e9)

SWEEP = (10e6, 200e9)
POINTS_PER_DECADE = 40

# the second rising crossing of the measured tap, one settled period in
CROSSING = 2

# the operating point must land on the crossing within this
OP_TOLERANCE = 2e-3

# samples within this of the crossing give the slew
SLEW_SPAN = 3e-12


def noise_power(frequency, density, low, high):
    """Integral of density^2 (V^2/Hz) from low to high, density in V/sqrt(Hz).

    Each interval is taken as a power law between its end points, which is exact for a
    flat and for a 1/f^2 spectrum on a logarithmic grid.
    """
    if len(frequency) != len(density) or len(frequency) < 2:
        raise SimError("noise spectrum is empty or its vectors differ in length")
    if not 0 < low < high:
        raise SimError(f"band {low} to {high} Hz is not a band")
    if low < frequency[0] or high > frequency[-1]:
        raise SimError(f"band {low} to {high} Hz reaches past the spectrum {frequency[0]} to {frequency[-1]} Hz")
    for f, d in zip(frequency, density):
        if not (math.isfinite(f) and math.isfinite(d)) or d < 0:
            raise SimError(f"noise density {d} at {f} Hz")
    for first, second in zip(frequency, frequency[1:]):
        if not 0 < first < second:
            raise SimError("noise frequencies do not rise")

    total = 0.0
    for index in range(len(frequency) - 1):
        f_a, f_b = frequency[index], frequency[index + 1]
        s_a, s_b = density[index] ** 2, density[index + 1] ** 2
        start, stop = max(f_a, low), min(f_b, high)
        if start >= stop:
            continue
        if s_a == 0.0 or s_b == 0.0:
            total += 0.5 * (s_a + s_b) * (stop - start)
            continue
        slope = math.log(s_b / s_a) / math.log(f_b / f_a)
        if abs(slope + 1.0) < 1e-9:
            total += s_a * f_a * math.log(stop / start)
        else:
            total += s_a * f_a / (slope + 1.0) * ((stop / f_a) ** (slope + 1.0) - (start / f_a) ** (slope + 1.0))
    return total


def slew_at(time, values, when, span=SLEW_SPAN):
    """Least-squares slope of values over the samples within span of when."""
    if len(time) != len(values):
        raise SimError("time and values differ in length")
    points = [(t, v) for t, v in zip(time, values) if abs(t - when) <= span]
    if len(points) < 3:
        raise SimError(f"only {len(points)} samples within {span} s of {when} s")
    mean_t = sum(t for t, _ in points) / len(points)
    mean_v = sum(v for _, v in points) / len(points)
    spread = sum((t - mean_t) ** 2 for t, _ in points)
    if spread == 0.0:
        raise SimError("samples share one time")
    return sum((t - mean_t) * (v - mean_v) for t, v in points) / spread


def crossing_state(wave):
    """Time, slew and tap voltages at the measured element's chosen rising output crossing."""
    time = wave["time"]
    output = measure.difference(wave["v(tap2_p)"], wave["v(tap2_n)"])
    try:
        edges = measure.crossings(time, output, band=0.1)
    except measure.MeasureError as error:
        raise SimError(f"transient: {error}")
    if len(edges) < CROSSING:
        raise SimError(f"the measured tap crossed {len(edges)} times, fewer than {CROSSING}")
    when = edges[CROSSING - 1]
    state = {"time": when, "slew": slew_at(time, output, when)}
    for node in ("tap1_p", "tap1_n", "tap2_p", "tap2_n"):
        state[node] = measure.level_at(time, wave[f"v({node})"], when)
    if state["slew"] <= 0.0:
        raise SimError(f"the rising crossing has a slew of {state['slew']} V/s")
    return state


def printed(log, names):
    """Values echoed as name = number in an ngspice log."""
    values = {}
    with open(log) as handle:
        for line in handle:
            match = re.match(r"^\s*(\w+)\s*=\s*(\S+)\s*$", line)
            if match and match.group(1) in names:
                try:
                    values[match.group(1)] = float(match.group(2))
                except ValueError:
                    raise SimError(f"{match.group(1)} reads {match.group(2)} in {log}")
    missing = [name for name in names if name not in values or not math.isfinite(values[name])]
    if missing:
        raise SimError(f"{log} prints no {', '.join(missing)}")
    return values


def check_sparse(log):
    """The noise run must have used the sparse solver, since KLU refuses or garbles .noise."""
    solvers = []
    with open(log) as handle:
        for line in handle:
            if "as Direct Linear Solver" in line:
                solvers.append(line.strip())
    if not solvers:
        raise SimError(f"{log} names no linear solver")
    if any("SPARSE" not in line for line in solvers):
        raise SimError(f"{log}: {solvers}")


def device_spectra(wave):
    """The noise spectrum of each device, leaving out the parts (thermal, flicker) that ngspice adds."""
    names = [name for name in wave if name.startswith("onoise_") and name != "onoise_spectrum"]
    return {name: wave[name] for name in names
            if not any(other != name and name.startswith(other + "_") for other in names)}


def check_parts(wave):
    """Every device's noise is finite and they add up to the total.

    A device whose model gives negative thermal noise makes ngspice's total read low or nan.
    """
    spectra = device_spectra(wave)
    if not spectra:
        raise SimError("the noise run lists no device")
    for index, total in enumerate(wave["onoise_spectrum"]):
        parts = 0.0
        for name, density in spectra.items():
            if not (math.isfinite(density[index]) and density[index] >= 0):
                raise SimError(f"{name} reads {density[index]} at {wave['frequency'][index]} Hz")
            parts += density[index] ** 2
        if not math.isfinite(total) or abs(parts - total ** 2) > 1e-3 * total ** 2:
            raise SimError(f"device noise adds to {parts} V^2/Hz, the total is {total ** 2} at {wave['frequency'][index]} Hz")


def circuit(vctrl, drive, outputs):
    """The line bench's loading around the measured element (tap1 to tap2)."""
    return [
        "* supply through its own source resistance",
        "vsupply vdd_source 0 {vdd}",
        "rsupply vdd_source vdd 1",
        "xdecap vdd vss cap_cmim w=20u l=20u",
        "vground vss 0 0",
        "",
        "* control and bias",
        f"vcontrol vc_source 0 {vctrl:.6f}",
        "rcontrol vc_source vctrl 50",
        "xfilter vctrl vss cap_cmim w=26u l=26u",
        "vpd pd_source 0 0",
        "rpd pd_source pd 50",
        "xbias vctrl pd vbn vbp vdd vss puftick_bias",
        "",
        *drive,
        "",
        "* measured element and its loads",
        "xelement2 tap1_p tap1_n tap2_p tap2_n vbp vbn vdd vss puftick_element",
        "xelement3 tap2_p tap2_n tap3_p tap3_n vbp vbn vdd vss puftick_element",
        "xelement4 tap3_p tap3_n tap4_p tap4_n vbp vbn vdd vss puftick_element",
        "vclock clock 0 0",
        "xstart2 tap2_p tap2_n clock start2 vdd vss puftick_latch",
        "xstop2 tap2_p tap2_n clock stop2 vdd vss puftick_latch",
        "xstart3 tap3_p tap3_n clock start3 vdd vss puftick_latch",
        "xstop3 tap3_p tap3_n clock stop3 vdd vss puftick_latch",
        "cwire2p tap2_p vss 5f",
        "cwire2n tap2_n vss 5f",
        "cwire3p tap3_p vss 5f",
        "cwire3n tap3_n vss 5f",
        "xload4p tap4_p vss cap_cmim w=3u l=3u",
        "xload4n tap4_n vss cap_cmim w=3u l=3u",
        *outputs,
    ]


def transient_deck(run, vctrl):
    half = PERIOD / 2
    drive = [
        "* reference pair through 50 ohm, 100 ps edges, and the element before",
        f"vref_p ref_p_source 0 pulse(0 {{vdd}} {half * 1e9}n 100p 100p {(half - 100e-12) * 1e9}n {PERIOD * 1e9}n)",
        f"vref_n ref_n_source 0 pulse({{vdd}} 0 {half * 1e9}n 100p 100p {(half - 100e-12) * 1e9}n {PERIOD * 1e9}n)",
        "rref_p ref_p_source tap0_p 50",
        "rref_n ref_n_source tap0_n 50",
        "xelement1 tap0_p tap0_n tap1_p tap1_n vbp vbn vdd vss puftick_element",
        "xstart1 tap1_p tap1_n clock start1 vdd vss puftick_latch",
        "xstop1 tap1_p tap1_n clock stop1 vdd vss puftick_latch",
        "cwire1p tap1_p vss 5f",
        "cwire1n tap1_n vss 5f",
    ]
    saved = "v(tap1_p) v(tap1_n) v(tap2_p) v(tap2_n)"
    return "\n".join([
        "* puftick element jitter: crossing transient",
        run.includes(),
        *circuit(vctrl, drive, []),
        ".control",
        "set num_threads=1",
        f"save {saved}",
        "tran 1p 5.6n",
        f"write {run.path('jitter_tran.raw')} {saved}",
        ".endc",
        ".end",
        "",
    ])


def held_inputs(state):
    return [
        "* inputs held where they stand at the output crossing",
        f"vin_p tap1_p 0 dc {state['tap1_p']:.6f} ac 1",
        f"vin_n tap1_n 0 dc {state['tap1_n']:.6f}",
    ]


def op_deck(run, vctrl, state):
    outputs = [
        "* outputs held at the crossing",
        f"vforce_p tap2_p 0 dc {state['tap2_p']:.6f}",
        f"vforce_n tap2_n 0 dc {state['tap2_n']:.6f}",
    ]
    return "\n".join([
        "* puftick element jitter: currents at the crossing",
        run.includes(),
        *circuit(vctrl, held_inputs(state), outputs),
        ".control",
        "set num_threads=1",
        "save v(tap2_p) i(vforce_p) i(vforce_n)",
        "op",
        "let force_p = i(vforce_p)",
        "let force_n = i(vforce_n)",
        'echo "force_p_a = $&force_p"',
        'echo "force_n_a = $&force_n"',
        ".endc",
        ".end",
        "",
    ])


def noise_deck(run, vctrl, state, currents):
    # The taps carry, as ideal current sources, the current that charges their capacitance at
    # the crossing. A current source adds no noise and no conductance, so every device sits
    # where it does at the crossing with its own small-signal conductances and noise.
    outputs = [
        "* charging currents of the crossing",
        f"iforce_p tap2_p 0 dc {currents['force_p_a']:.9e}",
        f"iforce_n tap2_n 0 dc {currents['force_n_a']:.9e}",
        f".nodeset v(tap2_p)={state['tap2_p']:.6f} v(tap2_n)={state['tap2_n']:.6f}",
        "* the configuration's header asks for KLU, which refuses .noise",
        ".options sparse",
    ]
    low, high = SWEEP
    decades = math.log10(high / low)
    return "\n".join([
        "* puftick element jitter: output noise at the crossing",
        run.includes(),
        *circuit(vctrl, held_inputs(state), outputs),
        ".control",
        "set num_threads=1",
        "option sparse",
        "op",
        "let held_p = v(tap2_p)",
        "let held_n = v(tap2_n)",
        'echo "held_p_v = $&held_p"',
        'echo "held_n_v = $&held_n"',
        f"noise v(tap2_p,tap2_n) vin_p dec {POINTS_PER_DECADE} {low:.6g} {high:.6g} 1",
        "setplot noise1",
        f"write {run.path('jitter_noise.raw')}",
        ".endc",
        ".end",
        "",
    ])


def element_noise(run, vctrl):
    """The element's output noise, slew and jitter at its crossing, at one control voltage."""
    run_ngspice(run, "jitter_tran", transient_deck(run, vctrl))
    state = crossing_state(read_raw(run.path("jitter_tran.raw")))

    log = run_ngspice(run, "jitter_op", op_deck(run, vctrl, state))
    currents = printed(log, ["force_p_a", "force_n_a"])

    log = run_ngspice(run, "jitter_noise", noise_deck(run, vctrl, state, currents))
    check_sparse(log)
    held = printed(log, ["held_p_v", "held_n_v"])
    for side in ("p", "n"):
        if abs(held[f"held_{side}_v"] - state[f"tap2_{side}"]) > OP_TOLERANCE:
            raise SimError(f"the noise run's operating point put tap2_{side} at {held[f'held_{side}_v']} V, "
                           f"not at the crossing's {state[f'tap2_{side}']} V")
    spectrum = read_raw(run.path("jitter_noise.raw"))
    for name in ("frequency", "onoise_spectrum"):
        if name not in spectrum:
            raise SimError(f"the noise raw file has no {name}")
    check_parts(spectrum)

    power = noise_power(spectrum["frequency"], spectrum["onoise_spectrum"], *BAND)
    noise = math.sqrt(power)
    return {
        "noise_v": noise,
        "slew_v_per_s": state["slew"],
        "jitter_s": noise / state["slew"],
        "wide_band_jitter_s": math.sqrt(noise_power(spectrum["frequency"], spectrum["onoise_spectrum"], *WIDE_BAND)) / state["slew"],
        "crossing_v": 0.5 * (state["tap2_p"] + state["tap2_n"]),
        "inputs_v": (state["tap1_p"], state["tap1_n"]),
        "band_hz": BAND,
        "wide_band_hz": WIDE_BAND,
    }


def element_jitter(run, vctrl):
    """rms time jitter of one element in seconds, an estimate from .noise."""
    return element_noise(run, vctrl)["jitter_s"]

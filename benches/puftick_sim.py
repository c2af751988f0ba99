"""Deck assembly, ngspice runs and raw-file reading for the command benches."""

import array
import hashlib
import os
import re
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "scripts"))

import logic_netlist  # noqa: E402

TAPS = 32
PERIOD = 2.5e-9
LSB = PERIOD / TAPS

# counter a's change after the logic clock pin, less the flags' delay to the capture
# registers, in the routed logic between its slow and fast corners
COUNTER_LAG = 0.27e-9
PHASE_A = round(COUNTER_LAG / LSB)


# d_cosim's Icarus shim cannot step back when ngspice rejects a time step, and says so
REVERSAL = "in Icarus Shim VPI!"


class SimError(RuntimeError):
    pass


class Run:
    """One corner or sample as signoff hands it to a command bench."""

    def __init__(self):
        try:
            self.directory = os.environ["SIGNOFF_DIR"]
            self.header = os.environ["SIGNOFF_HEADER"]
            self.netlist = os.environ["SIGNOFF_NETLIST"]
            self.vdd = float(os.environ["SIGNOFF_VDD"])
            self.corner = os.environ["SIGNOFF_CORNER"]
        except KeyError as missing:
            raise SimError(f"not run by signoff: {missing} is not set")
        for path in (self.header, self.netlist):
            if not os.path.isfile(path):
                raise SimError(f"missing {path}")

    def path(self, name):
        return os.path.join(self.directory, name)

    def includes(self, *cells):
        lines = [f".include {self.header}", f".include {self.netlist}"]
        lines += [f".include {os.path.join(ROOT, 'cells', cell + '.spice')}" for cell in cells]
        return "\n".join(lines)

    def compile_logic(self, phase_a=PHASE_A):
        """Compiles the control logic for d_cosim into this run's folder, at the design's PHASE_A."""
        sources = [os.path.join(ROOT, "rtl", name) for name in ("puftick_ctrl.sv", "puftick_cosim.sv")]
        with open(sources[0]) as handle:
            default = re.search(r"parameter\s+int\s+PHASE_A\s*=\s*(\d+)", handle.read())
        if not default or int(default.group(1)) != phase_a:
            raise SimError(f"the logic's PHASE_A is not {phase_a}, the value for a counter lag of "
                           f"{COUNTER_LAG * 1e12:.0f} ps")
        target = self.path("puftick_ctrl.vvp")
        command = ["iverilog", "-g2012", "-o", target] + sources
        result = subprocess.run(command, capture_output=True, text=True)
        if result.returncode != 0:
            raise SimError("iverilog failed:\n" + result.stdout + result.stderr)
        return target

    def logic_subckt(self, vvp):
        """The control logic as a d_cosim boundary with explicit bridge edges. The clock reaches the
        logic COUNTER_LAG late, as the routed counters change against the routed flags."""
        start = " ".join(f"therm_start{k}" for k in range(TAPS))
        stop = " ".join(f"therm_stop{k}" for k in range(TAPS))
        inputs = ["pd", "flag_start", "flag_stop", "lock_a", "lock_b"]
        inputs += [f"therm_start{k}" for k in reversed(range(TAPS))]
        inputs += [f"therm_stop{k}" for k in reversed(range(TAPS))]
        outputs = ["rearm_start", "rearm_stop", "ready", "valid", "over"]
        outputs += [f"code{k}" for k in reversed(range(10))]
        code = " ".join(f"code{k}" for k in range(10))
        digital_in = " ".join(f"{name}_d" for name in ["clk"] + inputs)
        digital_out = " ".join(f"{name}_d" for name in outputs)
        # one threshold, because a band between in_low and in_high reads as x, and x makes edges
        threshold = 0.5 * self.vdd
        return "\n".join([
            ".subckt puftick_logic clk pd flag_start flag_stop lock_a lock_b",
            f"+ {start}",
            f"+ {stop}",
            f"+ rearm_start rearm_stop ready valid over {code} vdd vss",
            "abridge_clk [clk] [clk_d] bridge_clk",
            f"abridge_in [{' '.join(inputs)}] [{' '.join(f'{name}_d' for name in inputs)}] bridge_in",
            f"acosim [{digital_in}] [{digital_out}] ctrl",
            f"abridge_out [{digital_out}] [{' '.join(outputs)}] bridge_out",
            f".model bridge_clk adc_bridge(in_low={threshold:.4f} in_high={threshold:.4f} "
            f"rise_delay={COUNTER_LAG * 1e12:.1f}p fall_delay={COUNTER_LAG * 1e12:.1f}p)",
            f".model bridge_in adc_bridge(in_low={threshold:.4f} in_high={threshold:.4f} rise_delay=5p fall_delay=5p)",
            f'.model ctrl d_cosim simulation="ivlng" sim_args=["{vvp}"] delay=5p',
            f".model bridge_out dac_bridge(out_low=0 out_high={self.vdd} t_rise=30p t_fall=30p)",
            ".ends",
        ])


def edge_source(name, node, times, vdd, start_high=False, edge=100e-12):
    """PWL source with edges centred on the given times."""
    level = vdd if start_high else 0.0
    points = [(0.0, level)]
    for t in times:
        points.append((t - edge / 2, level))
        level = 0.0 if level else vdd
        points.append((t + edge / 2, level))
    text = " ".join(f"{t * 1e12:.3f}p {v:.4f}" for t, v in points)
    return f"{name} {node} 0 pwl({text})"


def run_ngspice(run, deck_name, text):
    deck = run.path(deck_name + ".sp")
    log = run.path(deck_name + ".log")
    with open(deck, "w") as handle:
        handle.write(text)
    with open(log, "w") as handle:
        result = subprocess.run(["ngspice", "-b", deck], stdout=handle, stderr=subprocess.STDOUT, cwd=run.directory)
    if result.returncode != 0:
        raise SimError(f"ngspice exited {result.returncode}, see {log}")
    reversals = 0
    with open(log) as handle:
        for line in handle:
            lowered = line.lower()
            if REVERSAL in line:
                reversals += 1
            elif "timestep too small" in lowered or lowered.startswith("error"):
                raise SimError(f"ngspice: {line.strip()} (see {log})")
    if reversals:
        figure("cosim_time_reversals", reversals)
    return log


def read_raw(path):
    """Reads an ngspice raw file (binary or ascii, real) into a dict of lists."""
    if not os.path.isfile(path):
        raise SimError(f"no raw file {path}")
    with open(path, "rb") as handle:
        data = handle.read()
    names = []
    points = variables = None
    offset = 0
    binary = None
    while offset < len(data):
        end = data.index(b"\n", offset)
        line = data[offset:end].decode("latin-1").strip()
        offset = end + 1
        if line.startswith("No. Variables:"):
            variables = int(line.split(":")[1])
        elif line.startswith("No. Points:"):
            points = int(line.split(":")[1])
        elif line.startswith("Flags:") and "complex" in line:
            raise SimError("complex raw data is not read here")
        elif line == "Variables:":
            if variables is None:
                raise SimError("raw header has no variable count")
            for _ in range(variables):
                end = data.index(b"\n", offset)
                fields = data[offset:end].decode("latin-1").split()
                offset = end + 1
                names.append(fields[1].lower())
        elif line in ("Binary:", "Values:"):
            binary = line == "Binary:"
            break
    if binary is None or points is None or not names:
        raise SimError(f"garbled raw header in {path}")
    columns = {name: [] for name in names}
    if binary:
        values = array.array("d")
        values.frombytes(data[offset:offset + 8 * points * len(names)])
        if sys.byteorder != "little":
            values.byteswap()
        if len(values) != points * len(names):
            raise SimError(f"raw data in {path} is cut short")
        for index, name in enumerate(names):
            columns[name] = values[index::len(names)].tolist()
    else:
        tokens = data[offset:].decode("latin-1").split()
        row = 0
        position = 0
        if len(tokens) < points * (len(names) + 1):
            raise SimError(f"raw data in {path} is cut short")
        while row < points:
            position += 1
            for name in names:
                columns[name].append(float(tokens[position]))
                position += 1
            row += 1
    return columns


UNITS = {"s": 1.0, "ms": 1e-3, "us": 1e-6, "ns": 1e-9, "ps": 1e-12, "fs": 1e-15}


def read_vcd(path, names):
    """Value changes of the named signals in the first scope that declares them, from a VCD file:
    name to a list of (time in seconds, value), a vector's value as a string of bits, msb first."""
    if not os.path.isfile(path):
        raise SimError(f"no VCD file {path}")
    with open(path) as handle:
        tokens = handle.read().split()
    scale = None
    codes = {}
    depth = 0
    found_depth = None
    position = 0
    while position < len(tokens) and tokens[position] != "$enddefinitions":
        token = tokens[position]
        if token == "$timescale":
            text = "".join(tokens[position + 1:tokens.index("$end", position)])
            match = re.fullmatch(r"(1|10|100)(s|ms|us|ns|ps|fs)", text)
            if not match:
                raise SimError(f"unread timescale {text} in {path}")
            scale = int(match.group(1)) * UNITS[match.group(2)]
        elif token == "$scope":
            depth += 1
        elif token == "$upscope":
            depth -= 1
        elif token == "$var":
            width, code, name = tokens[position + 2], tokens[position + 3], tokens[position + 4]
            if name in names and found_depth in (None, depth) and name not in codes.values():
                found_depth = depth
                codes[code] = name
                if not width.isdigit():
                    raise SimError(f"garbled width of {name} in {path}")
        position += 1
    if scale is None or position == len(tokens):
        raise SimError(f"garbled VCD header in {path}")
    missing = sorted(set(names) - set(codes.values()))
    if missing:
        raise SimError(f"{path} has no {', '.join(missing)}")
    changes = {name: [] for name in names}
    now = 0.0
    stream = iter(tokens[position + 2:])
    for token in stream:
        if token.startswith("#"):
            if not token[1:].isdigit():
                raise SimError(f"garbled time {token} in {path}")
            now = int(token[1:]) * scale
            continue
        if token == "$comment":
            if "$end" not in stream:
                raise SimError(f"unfinished comment in {path}")
            continue
        if token.startswith("$"):
            continue
        if token[0] in "bB":
            value, code = token[1:], next(stream, None)
        elif token[0] in "01xzXZ":
            value, code = token[0], token[1:]
        else:
            raise SimError(f"unread value change {token} in {path}")
        if code is None or not value:
            raise SimError(f"cut-short value change in {path}")
        if code in codes:
            changes[codes[code]].append((now, value.lower()))
    return changes


def figure(name, value):
    print(f"{name} = {value:.6g}", flush=True)


def main_guard(function):
    try:
        function()
    except SimError as error:
        print(f"bench failed: {error}", file=sys.stderr, flush=True)
        sys.exit(1)


def macro_deck(run, title, vvp, stimulus, saved, stop, step=20e-12, until=None):
    """The whole macro from its pins, with the control logic through d_cosim. A condition in until
    ends the run early, at the first step where it holds."""
    code = " ".join(f"code{k}" for k in range(10))
    return "\n".join([
        f"* puftick {title} bench",
        run.includes("puftick_core", "puftick"),
        run.logic_subckt(vvp),
        "rsupply supply vdd 0.5",
        "rreference reference clk_ref 50",
        "rpd pd_source pd 50",
        "rstart start_source start 50",
        "rstop stop_source stop 50",
        *stimulus,
        f"xtdc clk_ref start stop pd ready valid over {code} vdd 0 puftick",
        ".control",
        "set num_threads=1",
        f"save {saved}",
        f"stop when {until}" if until else "",
        f"tran {step * 1e12:.0f}p {stop * 1e9:.3f}n",
        f"write {run.path(title + '.raw')} {saved}",
        ".endc",
        ".end",
        "",
    ])


def reference_source(vdd):
    return f"vreference reference 0 pulse(0 {vdd} 0.95n 100p 100p 1.15n 2.5n)"


def pulses(times, width=2e-9):
    """Edges for pulses of a fixed width starting at the given times."""
    edges = []
    for t in times:
        edges += [t, t + width]
    return edges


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


# the routed control logic, as make flow leaves it
FLOW = os.path.join(ROOT, "build", "flow")
FLOW_DESIGN = os.path.join("ihp-sg13g2", "puftick_ctrl", "base")
FLOW_RESULTS = os.path.join(FLOW, "results", FLOW_DESIGN)
LOGIC_PORTS = (["clk", "pd", "flag_start", "flag_stop", "lock_a", "lock_b"]
               + [f"therm_start{k}" for k in range(TAPS)] + [f"therm_stop{k}" for k in range(TAPS)])
LOGIC_OUTPUTS = ["rearm_start", "rearm_stop", "ready", "valid", "over"] + [f"code{k}" for k in range(10)]


def check_flow(results=FLOW_RESULTS, source=os.path.join(ROOT, "rtl", "puftick_ctrl.sv")):
    """Fails unless make flow finished on the control logic as it stands: the flow writes the RTL's
    digest last, so a missing digest is an unfinished or failed flow and another digest a stale one."""
    digest_file = os.path.join(results, "rtl.sha256")
    if not os.path.isfile(digest_file):
        raise SimError(f"missing {digest_file}: run make flow")
    with open(source, "rb") as handle:
        digest = hashlib.sha256(handle.read()).hexdigest()
    with open(digest_file) as handle:
        if handle.read().split()[:1] != [digest]:
            raise SimError(f"the routed logic is not from {os.path.basename(source)} as it stands: run make flow")


def logic_netlist_file(run):
    """The routed logic of `make flow`, written as transistors into this run's folder."""
    check_flow()
    texts = []
    for path in [os.path.join(FLOW_RESULTS, name) for name in ("6_final.v", "6_final.spef")] + [run.netlist]:
        if not os.path.isfile(path):
            raise SimError(f"missing {path}: run make flow")
        with open(path) as handle:
            texts.append(handle.read())
    try:
        text, counts = logic_netlist.convert(*texts)
    except logic_netlist.NetlistError as error:
        raise SimError(f"logic netlist: {error}")
    target = run.path("puftick_logic_cells.spice")
    with open(target, "w") as handle:
        handle.write(text)
    figure("logic_cells", counts["cells"])
    figure("logic_transistors", counts["transistors"])
    return target


def logic_deck(run, netlist, title, sources, stop, saved, step=100e-12):
    """The routed logic alone, each input from its own source, its outputs loaded as in the macro."""
    code = " ".join(f"code{k}" for k in range(10))
    ports = " ".join(LOGIC_PORTS)
    return "\n".join([
        f"* puftick logic {title} bench",
        f".include {run.header}",
        f".include {run.netlist}",
        f".include {netlist}",
        f"vlogic vdd 0 {run.vdd}",
        *sources,
        f"xlogic {ports} rearm_start rearm_stop ready valid over {code} vdd 0 puftick_logic_cells",
        *[f"cload_{name} {name} 0 5f" for name in LOGIC_OUTPUTS],
        ".control",
        "set num_threads=1",
        f"save {saved}",
        f"tran {step * 1e12:.0f}p {stop * 1e9:.3f}n",
        f"write {run.path(title + '.raw')} {saved}",
        ".endc",
        ".end",
        "",
    ])

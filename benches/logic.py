"""logic bench: the control logic around the model in Icarus, self-checking against an ideal quantiser, and its reset test."""

import os
import re
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
PARAMS = os.path.join(ROOT, "tests", "cases", "model_ideal.params")
SOURCES = [os.path.join(ROOT, "model", "puftick_model.sv"), os.path.join(ROOT, "rtl", "puftick_ctrl.sv")]
BENCHES = os.path.join(ROOT, "benches", "logic")
TAPS = 32

# the counters' change moved through the logic clock's offset, in LSB
OFFSETS = {"nominal": 0, "early": -4, "late": 4}


class BenchError(RuntimeError):
    pass


def read_params(path):
    """A model parameter file as name -> list of numbers."""
    if not os.path.isfile(path):
        raise BenchError(f"no parameter file {path}")
    params = {}
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            words = line.split()
            if not words or words[0].startswith("#"):
                continue
            if words[0] in params:
                raise BenchError(f"{path} line {number}: {words[0]} given twice")
            if len(words) < 2:
                raise BenchError(f"{path} line {number}: {words[0]} has no value")
            try:
                params[words[0]] = [float(word) for word in words[1:]]
            except ValueError:
                raise BenchError(f"{path} line {number}: {' '.join(words[1:])} is not a list of numbers")
    return params


def value(params, name, count=1):
    if name not in params:
        raise BenchError(f"the parameters lack {name}")
    if len(params[name]) != count:
        raise BenchError(f"{name} has {len(params[name])} values, not {count}")
    return params[name] if count > 1 else params[name][0]


def quantiser(params):
    """The ideal quantiser's zero and counter a's change, in ps of pin time after a reference rising edge.

    The bench holds every code to one ideal quantiser, so both rows must share their first tap and
    their row clock arrival, and every element must be one LSB.
    """
    period = value(params, "period_ps")
    lsb = period / TAPS
    rows = [value(params, name, TAPS) for name in ("tap_start_ps", "tap_stop_ps")]
    arrivals = [value(params, name) for name in ("arrival_start_ps", "arrival_stop_ps")]
    if rows[0][0] != rows[1][0] or arrivals[0] != arrivals[1]:
        raise BenchError("the start and stop rows differ in first tap or arrival, so no one ideal quantiser fits both")
    for row in rows:
        for k, delay in enumerate(row[1:], 1):
            if abs(delay - lsb) > 1e-9 * lsb:
                raise BenchError(f"element {k} is {delay} ps, not one LSB of {lsb} ps")
    zero = rows[0][0] - arrivals[0]
    change = zero + value(params, "clock_offset_ps")
    return zero, change


def with_offset(text, shift):
    """Parameter text with clock_offset_ps moved by shift ps."""
    lines = text.splitlines()
    found = [n for n, line in enumerate(lines) if line.split()[:1] == ["clock_offset_ps"]]
    if len(found) != 1:
        raise BenchError(f"clock_offset_ps is given {len(found)} times")
    words = lines[found[0]].split()
    if len(words) != 2:
        raise BenchError(f"clock_offset_ps takes one value: {lines[found[0]]}")
    try:
        offset = float(words[1])
    except ValueError:
        raise BenchError(f"clock_offset_ps reads {words[1]}")
    lines[found[0]] = f"clock_offset_ps {offset + shift:.6f}"
    return "\n".join(lines) + "\n"


def figure_of(output, name):
    """The one integer that a testbench printed as name = N."""
    found = [line for line in output.splitlines() if re.match(rf"^\s*{name}\s*=", line)]
    if len(found) != 1:
        raise BenchError(f"the testbench printed {len(found)} lines of {name}")
    match = re.match(rf"^\s*{name}\s*=\s*(\d+)\s*$", found[0])
    if not match:
        raise BenchError(f"garbled figure: {found[0].strip()}")
    return int(match.group(1))


def compile_bench(directory, bench):
    target = os.path.join(directory, bench + ".vvp")
    command = ["iverilog", "-g2012", "-o", target] + SOURCES + [os.path.join(BENCHES, bench + ".sv")]
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode != 0:
        raise BenchError(f"iverilog failed on {bench}:\n" + result.stdout + result.stderr)
    return target


def simulate(directory, vvp, name, arguments):
    command = ["vvp", "-n", vvp] + arguments
    result = subprocess.run(command, capture_output=True, text=True, cwd=directory)
    with open(os.path.join(directory, name + ".log"), "w") as handle:
        handle.write(result.stdout + result.stderr)
    if result.returncode != 0:
        raise BenchError(f"vvp exited {result.returncode} on {name}:\n" + (result.stdout + result.stderr)[-2000:])
    return result.stdout


def figure(name, number):
    print(f"{name} = {number}", flush=True)


def main():
    directory = os.environ.get("SIGNOFF_DIR")
    if not directory or not os.path.isdir(directory):
        raise BenchError("not run by signoff: SIGNOFF_DIR is not a folder")

    params = read_params(PARAMS)
    with open(PARAMS) as handle:
        text = handle.read()
    lsb = value(params, "period_ps") / TAPS
    logic = compile_bench(directory, "tb_logic")
    reset = compile_bench(directory, "tb_reset")

    failures = 0
    checks = 0
    edge_failures = 0
    for name, shift in OFFSETS.items():
        path = os.path.join(directory, f"logic_{name}.params")
        with open(path, "w") as handle:
            handle.write(with_offset(text, shift * lsb))
        zero, change = quantiser(read_params(path))
        output = simulate(directory, logic, f"tb_logic_{name}", [f"+params={path}", f"+zero_ps={zero:.6f}", f"+change_ps={change:.6f}"])
        for line in output.splitlines():
            if line.startswith("FAIL"):
                print(f"{name}: {line}", file=sys.stderr)
        run_checks = figure_of(output, "checks")
        run_failures = figure_of(output, "failures")
        if run_checks == 0:
            raise BenchError(f"the {name} run made no check")
        if figure_of(output, "ready_edge_checks") == 0:
            raise BenchError(f"the {name} run made no check across ready's rise")
        figure(f"failures_{name}", run_failures)
        failures += run_failures
        checks += run_checks
        edge_failures += figure_of(output, "ready_edge_failures")
    figure("checks", checks)
    figure("failures", failures)
    figure("ready_edge_failures", edge_failures)

    output = simulate(directory, reset, "tb_reset", [f"+params={PARAMS}"])
    if figure_of(output, "reset_samples") == 0:
        raise BenchError("the reset test sampled no output")
    figure("reset_unknowns", figure_of(output, "reset_unknowns"))


if __name__ == "__main__":
    try:
        main()
    except BenchError as error:
        print(f"bench failed: {error}", file=sys.stderr, flush=True)
        sys.exit(1)

"""Writes the datasheet's tables of figures from the run folders of one `signoff run`."""

import os
import re
import sys

CORNERS = ["tt", "ss_hot", "ss_cold", "ff_cold"]
FIGURE = re.compile(r"^([a-z][a-z0-9_]*) = (\S+)$")

# command benches log to command.log, decks to run.log
LOGS = ("command.log", "run.log")

# label, bench, figure, limit, source
CHARACTERISTICS = [
    ("DLL static phase error", "dll", "phase_error_ps", "23 ps max", "extracted"),
    ("fine-code DNL, worst bin", "dll", "dnl_lsb", "0.5 LSB max", "extracted"),
    ("worst bin other than the wrap bin", "dll", "dnl_inner_lsb", "", "extracted"),
    ("INL over 80 ns, worst of four start phases", "dll", "model_inl_lsb", "1 LSB max", "model"),
    ("single-shot precision, worst of 16 intervals", "dll", "model_precision_ps", "40 ps max", "model"),
    ("element jitter, estimate from .noise", "dll", "jitter_ps", "", "schematic"),
    ("loop gain per cycle", "dll", "loop_gain", "0.15 to 0.5", "extracted"),
    ("lock time from pd release", "dll", "lock_ns", "", "extracted"),
    ("vctrl at lock", "dll", "vctrl_lock_v", "", "extracted"),
    ("wake-up, pd release to ready", "tdc", "wake_ns", "500 ns max", "extracted"),
    ("first code after ready against the ideal quantiser", "tdc", "first_code_error_lsb", "1 LSB max", "extracted"),
    ("eight codes against the ideal quantiser, worst", "tdc", "code_error_lsb", "1 LSB max", "extracted"),
    ("conversions missing or more than 1 LSB off", "tdc", "function_errors", "0", "extracted"),
    ("code shift under a 50 mV supply step", "tdc", "code_shift_lsb", "1 LSB max (stretch)", "extracted"),
    ("model codes against transistor codes", "tdc", "model_agreement_lsb", "1 LSB max", "model and extracted"),
    ("element delay, fastest control", "line", "delay_min_ps", "78.125 ps max", "schematic"),
    ("element delay, slowest control", "line", "delay_max_ps", "78.125 ps min", "schematic"),
    ("charge pump UP against DN at lock", "cp", "cp_mismatch_pct_lock", "", "schematic"),
    ("static phase error of the pfd and pump at lock", "pump", "pump_phase_error_ps", "", "schematic"),
    ("INL on an ideal line carrying that error", "pump", "pump_inl_lsb", "1 LSB max", "model"),
    ("analog power, locked, 10 MHz conversions", "power", "analog_power_mw", "", "extracted"),
    ("control logic power, same conversions", "power", "logic_power_mw", "", "routed logic as transistors"),
    ("active power", "power", "active_power_mw", "1.5 mW max at tt", "extracted and routed logic"),
    ("power-down current (ff_cold column at 105 C)", "pd", "pd_current_ua", "0.5 uA max at tt, 2 uA max fast at 105 C (stretch)",
     "extracted and transistor netlist"),
]


class TableError(RuntimeError):
    pass


def read_figures(path):
    figures = {}
    with open(path) as handle:
        for line in handle:
            found = FIGURE.match(line.strip())
            if found:
                try:
                    figures[found.group(1)] = float(found.group(2))
                except ValueError:
                    raise TableError(f"{path}: {line.strip()} does not parse")
    return figures


def run_figures(path):
    for name in LOGS:
        if os.path.isfile(os.path.join(path, name)):
            return read_figures(os.path.join(path, name))
    return None


def corner_folders(spec, bench):
    folder = os.path.join(spec, bench)
    if not os.path.isdir(folder):
        raise TableError(f"no run folder {folder}")
    return {name: os.path.join(folder, name) for name in sorted(os.listdir(folder))}


def cell(value):
    if value is None:
        return ""
    if abs(value) >= 100:
        return f"{value:,.0f}"
    if abs(value) >= 10:
        return f"{value:.1f}"
    return f"{value:.3g}"


def characteristics(spec):
    logs = {}
    lines = [".. list-table::", "   :header-rows: 1", "",
             "   * - figure", "     - limit", "     - source"] + [f"     - {c}" for c in CORNERS]
    for label, bench, name, limit, source in CHARACTERISTICS:
        if bench not in logs:
            logs[bench] = {corner: run_figures(path) or {} for corner, path in corner_folders(spec, bench).items()}
        # the pd bench runs its stretch row fast at 105 C, in the ff_cold column
        values = [(logs[bench].get(corner) or logs[bench].get(f"{corner}_temp_105") or {}).get(name)
                  for corner in CORNERS]
        if all(v is None for v in values):
            raise TableError(f"{bench}.{name} was printed at no corner")
        lines += [f"   * - {label}", f"     - {limit}", f"     - {source} ({bench})"]
        lines += [f"     - {cell(v)}" for v in values]
    return lines


def samples(spec, bench, name):
    values = []
    for corner, path in corner_folders(spec, bench).items():
        if "_sample_" in corner:
            figure = (run_figures(path) or {}).get(name)
            if figure is not None:
                values.append(figure)
    if not values:
        raise TableError(f"no mismatch sample printed {bench}.{name}")
    return min(values), max(values), len(values)


def main():
    if len(sys.argv) != 3:
        print("usage: datasheet_tables.py SPEC_FOLDER OUT_FILE", file=sys.stderr)
        sys.exit(2)
    spec, out = sys.argv[1:]
    try:
        lines = ["..", "   Generated by scripts/datasheet_tables.py from the run folders of one signoff run.", ""]
        lines += characteristics(spec)
        lines += ["", ".. list-table::", "   :header-rows: 1", "",
                  "   * - figure over the eight fixed-seed mismatch samples at tt", "     - limit",
                  "     - least", "     - greatest"]
        for label, bench, name, limit in (("DLL static phase error", "dll", "phase_error_ps", "23 ps max"),
                                          ("fine-code DNL, worst bin", "dll", "dnl_lsb", "0.5 LSB max"),
                                          ("latch flip point on a rising tap", "latch", "latch_flip_rise_ps", "")):
            low, high, count = samples(spec, bench, name)
            lines += [f"   * - {label} ({bench}, {count} samples)", f"     - {limit}", f"     - {cell(low)}",
                      f"     - {cell(high)}"]
    except (TableError, OSError) as error:
        print(f"tables failed: {error}", file=sys.stderr)
        sys.exit(1)
    with open(out, "w") as handle:
        handle.write("\n".join(lines) + "\n")


if __name__ == "__main__":
    main()

"""Writes an SDF that Icarus reads: no operating conditions, no conditional arcs, and no dots inside
escaped instance names, which Icarus takes for hierarchy. The netlist copy gets the same names, and the
VCD of its simulation gets the netlist's own names back."""

import re
import sys


def sdf(text):
    text = re.sub(r"^ *\((VOLTAGE|PROCESS|TEMPERATURE) [^)]*\)\n", "", text, flags=re.M)
    kept, depth = [], 0
    for line in text.splitlines():
        if depth == 0 and line.strip().startswith("(COND"):
            depth = line.count("(") - line.count(")")
            continue
        if depth > 0:
            depth += line.count("(") - line.count(")")
            continue
        kept.append(line)
    return "\n".join(kept).replace("\\.", "_") + "\n"


def netlist(text):
    return re.sub(r"^(\s*sg13g2_\w+\s+)(\\\S+)", lambda m: m.group(1) + m.group(2).replace(".", "_"), text, flags=re.M)


def vcd(text, original):
    names = {}
    for match in re.finditer(r"^\s*sg13g2_\w+\s+\\(\S+)", original, flags=re.M):
        if "." in match.group(1):
            names[match.group(1).replace(".", "_")] = match.group(1)

    def scope(match):
        return match.group(1) + names.get(match.group(2), match.group(2)) + match.group(3)

    return re.sub(r"^(\$scope module )(\S+)( \$end)$", scope, text, flags=re.M)


def main(arguments):
    kind, source, target = arguments[:3]
    if kind not in ("sdf", "netlist", "vcd"):
        raise ValueError(f"unknown kind {kind}")
    with open(source) as handle:
        text = handle.read()
    if kind == "vcd":
        with open(arguments[3]) as handle:
            text = vcd(text, handle.read())
    else:
        text = sdf(text) if kind == "sdf" else netlist(text)
    with open(target, "w") as handle:
        handle.write(text)


if __name__ == "__main__":
    main(sys.argv[1:])

"""Datasheet plots from the run folders of one `signoff run` of signoff/puftick.toml."""

import csv
import os
import re
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))

import measure  # noqa: E402
from puftick_sim import PERIOD, TAPS, read_raw  # noqa: E402

CORNERS = ["tt", "ss_hot", "ss_cold", "ff_cold"]
RELEASE = 2e-9
CONVERSION = re.compile(r"conversion \d+: interval ([\d.]+) ns, code (\d+), ideal (\d+), error (-?\d+)")


class PlotError(RuntimeError):
    pass


def figure_size():
    return plt.subplots(figsize=(6.4, 3.6), dpi=100)


def require(path):
    if not os.path.isfile(path):
        raise PlotError(f"missing {path}")
    return path


def lock_transient(spec, out):
    """Line delay less one period for each edge after release, from the dll record."""
    fig, axes = figure_size()
    for corner in CORNERS:
        wave = read_raw(require(os.path.join(spec, "dll", corner, "dll.raw")))
        time = wave["time"]
        band = 0.2 * max(wave["v(xcore.xarray.line_p)"])

        def edges(node):
            return measure.crossings(time, measure.difference(wave[f"v(xcore.xarray.{node}_p)"],
                                                              wave[f"v(xcore.xarray.{node}_n)"]),
                                     band=band, after=RELEASE)

        line_in = edges("line")
        line_out = edges(f"tap{TAPS - 1}")
        errors = measure.phase_errors(line_in, line_out, PERIOD)
        axes.plot([(t - RELEASE) * 1e9 for t in line_in[:len(errors)]], [e * 1e12 for e in errors],
                  marker=".", linewidth=0.8, label=corner)
    axes.axhspan(-23, 23, color="0.9", label="phase error row")
    axes.set_xlabel("time after pd release (ns)")
    axes.set_ylabel("line delay - T (ps)")
    axes.set_title("DLL lock from power-down release, extracted array")
    axes.legend(fontsize=8)
    fig.tight_layout()
    fig.savefig(os.path.join(out, "lock_transient.png"))
    plt.close(fig)


def read_columns(path, names):
    with open(require(path)) as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or any(name not in reader.fieldnames for name in names):
            raise PlotError(f"{path} lacks the columns {names}")
        rows = list(reader)
    if not rows:
        raise PlotError(f"{path} holds no rows")
    return rows


def transistor_dnl(spec, out):
    """DNL of each bin and row, from the bins that the dll bench writes."""
    fig, axes = figure_size()
    width = 0.2
    for index, corner in enumerate(CORNERS):
        rows = read_columns(os.path.join(spec, "dll", corner, "dnl_bins.csv"), ["row", "bin", "dnl_lsb"])
        for row, marker in (("start", "o"), ("stop", "x")):
            values = [(int(r["bin"]), float(r["dnl_lsb"])) for r in rows if r["row"] == row]
            if len(values) != TAPS:
                raise PlotError(f"{corner}: {len(values)} {row} bins")
            axes.plot([b + (index - 1.5) * width for b, _ in values], [v for _, v in values], marker,
                      markersize=3, linestyle="none", label=f"{corner} {row}")
    axes.axhline(0.5, color="0.6", linewidth=0.8)
    axes.axhline(-0.5, color="0.6", linewidth=0.8)
    axes.set_xlabel("bin (tap)")
    axes.set_ylabel("DNL (LSB)")
    axes.set_title("fine-code DNL, extracted array, one locked transient")
    axes.legend(fontsize=6, ncol=4)
    fig.tight_layout()
    fig.savefig(os.path.join(out, "dnl_extracted.png"))
    plt.close(fig)


def model_linearity(spec, out):
    """DNL and INL of every code from the model's code-density record at each corner."""
    fig, (upper, lower) = plt.subplots(2, 1, figsize=(6.4, 4.8), dpi=100, sharex=True)
    for corner in CORNERS:
        rows = read_columns(os.path.join(spec, "dll", corner, "model_linearity.csv"), ["code", "dnl_lsb", "inl_lsb"])
        codes = [int(r["code"]) for r in rows]
        upper.plot(codes, [float(r["dnl_lsb"]) for r in rows], linewidth=0.5, label=corner)
        lower.plot(codes, [float(r["inl_lsb"]) for r in rows], linewidth=0.8, label=corner)
    upper.set_ylabel("DNL (LSB)")
    lower.set_ylabel("INL (LSB)")
    lower.set_xlabel("code")
    upper.set_title("model linearity by code density, worst start phase")
    lower.legend(fontsize=8)
    fig.tight_layout()
    fig.savefig(os.path.join(out, "model_linearity.png"))
    plt.close(fig)


def codes(spec, out):
    """Code error against interval from the tdc bench's conversions at each corner."""
    fig, axes = figure_size()
    for corner in CORNERS:
        with open(require(os.path.join(spec, "tdc", corner, "command.log"))) as handle:
            found = [CONVERSION.search(line) for line in handle]
        points = [(float(m.group(1)), int(m.group(4))) for m in found if m]
        if not points:
            raise PlotError(f"no conversions in the {corner} tdc log")
        axes.plot([p[0] for p in points], [p[1] for p in points], marker="o", linestyle="none", markersize=4,
                  label=corner, alpha=0.7)
    axes.axhspan(-1, 1, color="0.9", label="codes row")
    axes.set_xlabel("interval (ns)")
    axes.set_ylabel("code - ideal (LSB)")
    axes.set_title("codes against an ideal 78.125 ps quantiser, extracted array")
    axes.legend(fontsize=8)
    fig.tight_layout()
    fig.savefig(os.path.join(out, "code_error.png"))
    plt.close(fig)


def main():
    if len(sys.argv) != 3:
        print("usage: datasheet_plots.py SPEC_FOLDER OUT_FOLDER", file=sys.stderr)
        sys.exit(2)
    spec, out = sys.argv[1:]
    os.makedirs(out, exist_ok=True)
    try:
        for plot in (lock_transient, transistor_dnl, model_linearity, codes):
            plot(spec, out)
    except (PlotError, measure.MeasureError) as error:
        print(f"plots failed: {error}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()

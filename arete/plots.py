# ------------------------------------------------------------------------------
# plots.py    Datasheet plots from bench records
# ------------------------------------------------------------------------------
"""Draw the datasheet's plots from the records that the typ and residue benches
leave in their run folders, and from the values of the path-difference sweep
over input frequency and of the comparator mismatch run."""

import argparse
import sys

import numpy as np

from arete import reconstruct, residue
from arete.tables import read_values

TYP_FREQUENCY = 103 / 2.4e-6
TYP_PHASE = 3.8830085198


def two_panels(x, upper, lower, labels, title, path, bound=None):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6, 4.5), sharex=True)
    order = np.argsort(x)
    top.plot(x[order], upper[order], "o-", markersize=3)
    bottom.plot(x[order], lower[order], "o-", markersize=3)
    if bound is not None:
        bottom.axhline(bound, color="r", linewidth=0.8)
        bottom.axhline(-bound, color="r", linewidth=0.8)
    top.set_ylabel(labels[1])
    bottom.set_ylabel(labels[2])
    bottom.set_xlabel(labels[0])
    for axes in (top, bottom):
        axes.grid(True, alpha=0.3)
    figure.suptitle(title, fontsize=10)
    figure.tight_layout()
    figure.savefig(path, dpi=90)


def one_panel(path, title, xlabel, ylabel, series, bounds=(), whole_x=False):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    from matplotlib.ticker import MaxNLocator

    figure, axes = plt.subplots(figsize=(6, 3.2))
    for label, x, y, style in series:
        axes.plot(x, y, style, markersize=4, label=label)
    for value, label in bounds:
        axes.axhline(value, color="r", linewidth=0.8, linestyle="--")
        axes.annotate(label, (axes.get_xlim()[0], value), fontsize=7, va="bottom")
    axes.set_xlabel(xlabel)
    axes.set_ylabel(ylabel)
    if whole_x:
        axes.xaxis.set_major_locator(MaxNLocator(integer=True))
    axes.grid(True, alpha=0.3)
    if len(series) > 1:
        axes.legend(fontsize=7)
    axes.set_title(title, fontsize=9)
    figure.tight_layout()
    figure.savefig(path, dpi=90)
    plt.close(figure)


def path_frequency(values_path, out):
    """Path difference of the sampling bench against its input frequency."""
    points = []
    for row, where, value, _, _ in read_values(values_path):
        words = dict(word.split("=", 1) for word in where.split()[1:] if "=" in word)
        if row == "path_difference" and "fin" in words:
            points.append((float(words["fin"]) / 1e6, value))
    if len(points) < 2:
        raise ValueError(f"{values_path}: fewer than two path-difference frequencies")
    points.sort()
    frequency, difference = (np.array(column) for column in zip(*points))
    one_panel(f"{out}/path_frequency_tt.png",
              "sampling bench, tt, extracted sampler, full-scale sine",
              "input frequency (MHz)", "path difference (mV)",
              [("", frequency, difference, "o-")], bounds=((10, "limit 10 mV"), (4, "stretch 4 mV")))


def threshold_spread(values_path, out):
    """Comparator threshold error of every mismatch sample at each corner."""
    found = {}
    for row, where, value, _, _ in read_values(values_path):
        if row == "comparator_threshold":
            found.setdefault(where.split()[0], []).append(value)
    if not found:
        raise ValueError(f"{values_path}: no comparator_threshold values")
    series = [(f"{corner}, {len(errors)} samples", np.arange(1, len(errors) + 1), np.array(errors), "o")
              for corner, errors in found.items()]
    one_panel(f"{out}/threshold_spread.png",
              "threshold bench, stand-in networks: worst comparator of each mismatch sample",
              "sample", "threshold error (mV)", series, bounds=((80, "limit 80 mV"),), whole_x=True)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--typ", help="record.txt of the typ bench at tt")
    parser.add_argument("--residue", help="record.txt of the residue bench at tt")
    parser.add_argument("--path-frequency", help="values.csv of the sampling bench over fin")
    parser.add_argument("--thresholds", help="values.csv of a run with the comparator mismatch samples")
    parser.add_argument("--out", default="doc")
    args = parser.parse_args(argv)
    if not (args.typ and args.residue) and not args.path_frequency and not args.thresholds:
        parser.error("give --typ and --residue, --path-frequency or --thresholds")
    try:
        if args.path_frequency:
            path_frequency(args.path_frequency, args.out)
        if args.thresholds:
            threshold_spread(args.thresholds, args.out)
        if not (args.typ and args.residue):
            return 0
        d1, d2, residue2, _ = reconstruct.read_record(args.typ, 110e-9, 24, 1.8)
        levels_d1, output, _, _ = residue.read_levels(args.residue, 210e-9, 1.8)
    except (OSError, ValueError) as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1

    rebuilt = reconstruct.rebuild(d1, d2, residue2)
    instants = 110e-9 + 100e-9 * (np.arange(24) + 0.25)
    error, delay, gain, offset, _ = reconstruct.fit_error(instants, rebuilt, 0.8, TYP_FREQUENCY, TYP_PHASE)
    applied = gain * 0.8 * np.sin(2 * np.pi * TYP_FREQUENCY * (instants + delay) + TYP_PHASE) + offset
    two_panels(applied, rebuilt, (rebuilt - applied) / reconstruct.LSB,
               ("applied differential input at the sampling instant (V)", "rebuilt input (V)", "error (LSB)"),
               f"typ bench, tt, extracted sampler: largest error {error / reconstruct.LSB:.2f} LSB",
               f"{args.out}/reconstruction_tt.png", bound=1)

    residue_error, residue_offset = residue.residue_error(residue.LEVELS, levels_d1, output)
    ideal = 2 * residue.LEVELS - levels_d1 * reconstruct.VREF
    two_panels(residue.LEVELS, output, (output - ideal - residue_offset) * 1e3,
               ("differential input (V)", "stage-1 residue (V)", "error, offset removed (mV)"),
               f"residue bench, tt, extracted sampler: largest error {residue_error * 1e3:.2f} mV",
               f"{args.out}/residue_tt.png", bound=2)
    return 0


if __name__ == "__main__":
    sys.exit(main())

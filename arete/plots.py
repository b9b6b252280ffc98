# ------------------------------------------------------------------------------
# plots.py    Datasheet plots from bench records
# ------------------------------------------------------------------------------
"""Draw the datasheet's plots from the records that the typ and residue benches
leave in their run folders."""

import argparse
import sys

import numpy as np

from arete import reconstruct, residue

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


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--typ", required=True, help="record.txt of the typ bench at tt")
    parser.add_argument("--residue", required=True, help="record.txt of the residue bench at tt")
    parser.add_argument("--out", default="doc")
    args = parser.parse_args(argv)
    try:
        d1, d2, residue2, _ = reconstruct.read_record(args.typ, 310e-9, 24, 1.8)
        levels_d1, output, _, _ = residue.read_levels(args.residue, 410e-9, 1.8)
    except (OSError, ValueError) as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1

    rebuilt = reconstruct.rebuild(d1, d2, residue2)
    instants = 310e-9 + 100e-9 * (np.arange(24) + 0.25)
    error, delay, gain, offset = reconstruct.fit_error(instants, rebuilt, 0.8, TYP_FREQUENCY, TYP_PHASE)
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

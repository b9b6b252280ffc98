# ------------------------------------------------------------------------------
# plots.py    Datasheet plots from bench records
# ------------------------------------------------------------------------------
"""Draw the datasheet's plots from the records that the typ and residue benches
leave in their run folders."""

import argparse
import sys

import numpy as np

from arete import reconstruct, residue, waves


def reconstruction_plot(record, path, start, count, frequency, phase, vdd):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    table = waves.read_wrdata(record, ["d1h", "d1l", "d2h", "d2l", "resp", "resn"])
    starts = start + 100e-9 * np.arange(count)
    half = vdd / 2
    d1 = reconstruct.code_value(waves.sample(table["d1h"], starts + 95e-9) > half,
                                waves.sample(table["d1l"], starts + 95e-9) > half)
    d2 = reconstruct.code_value(waves.sample(table["d2h"], starts + 145e-9) > half,
                                waves.sample(table["d2l"], starts + 145e-9) > half)
    at = starts + 149.8e-9
    residue2 = waves.sample(table["resp"], at) - waves.sample(table["resn"], at)
    rebuilt = reconstruct.rebuild(d1, d2, residue2)
    instants = starts + 25e-9
    error, delay, gain, offset = reconstruct.fit_error(instants, rebuilt, 0.8, frequency, phase)
    applied = gain * 0.8 * np.sin(2 * np.pi * frequency * (instants + delay) + phase) + offset

    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6, 4.5), sharex=True)
    order = np.argsort(applied)
    top.plot(applied[order], rebuilt[order], "o-", markersize=3)
    top.set_ylabel("rebuilt input (V)")
    top.grid(True, alpha=0.3)
    bottom.plot(applied[order], (rebuilt - applied)[order] / reconstruct.LSB, "o-", markersize=3)
    bottom.axhline(1, color="r", linewidth=0.8)
    bottom.axhline(-1, color="r", linewidth=0.8)
    bottom.set_xlabel("applied differential input at the sampling instant (V)")
    bottom.set_ylabel("error (LSB)")
    bottom.grid(True, alpha=0.3)
    figure.suptitle(f"typ bench, tt, schematic: largest error {error / reconstruct.LSB:.2f} LSB", fontsize=10)
    figure.tight_layout()
    figure.savefig(path, dpi=90)


def residue_plot(record, path, start, vdd):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    table = waves.read_wrdata(record, ["d1h", "d1l", "resp", "resn"])
    starts = start + 200e-9 * np.arange(len(residue.LEVELS))
    end = starts + 99.5e-9
    d1 = reconstruct.code_value(waves.sample(table["d1h"], end) > vdd / 2, waves.sample(table["d1l"], end) > vdd / 2)
    output = waves.sample(table["resp"], end) - waves.sample(table["resn"], end)
    error, offset = residue.residue_error(residue.LEVELS, d1, output)
    ideal = 2 * residue.LEVELS - d1 * reconstruct.VREF

    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6, 4.5), sharex=True)
    top.plot(residue.LEVELS, output, "o-", markersize=3)
    top.set_ylabel("stage-1 residue (V)")
    top.grid(True, alpha=0.3)
    bottom.plot(residue.LEVELS, (output - ideal - offset) * 1e3, "o-", markersize=3)
    bottom.set_xlabel("differential input (V)")
    bottom.set_ylabel("error, offset removed (mV)")
    bottom.grid(True, alpha=0.3)
    figure.suptitle(f"residue bench, tt, schematic: largest error {error * 1e3:.2f} mV", fontsize=10)
    figure.tight_layout()
    figure.savefig(path, dpi=90)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--typ", required=True, help="record.txt of the typ bench at tt")
    parser.add_argument("--residue", required=True, help="record.txt of the residue bench at tt")
    parser.add_argument("--out", default="doc")
    args = parser.parse_args(argv)
    try:
        reconstruction_plot(args.typ, f"{args.out}/reconstruction_tt.png", 310e-9, 24,
                            103 / 2.4e-6, 3.8830085198, 1.8)
        residue_plot(args.residue, f"{args.out}/residue_tt.png", 410e-9, 1.8)
    except (OSError, ValueError) as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

# ------------------------------------------------------------------------------
# spectrum.py    Coherent FFT of a 10-bit code record
# ------------------------------------------------------------------------------
"""SNDR and SFDR of a coherent record of 10-bit codes, from an FFT with no
window and the DC bin removed. A record of the wrong length, a cycle count
that is not an integer coprime with the length, or a record whose signal leaks
into the bins beside it, gives no figure."""

import argparse
import math
import sys

import numpy as np

BITS = 10
FULL_SCALE = 2 ** (BITS - 1)
SAMPLE_RATE = 10e6
LEAK_FACTOR = 100.0


class SpectrumError(ValueError):
    pass


def read_codes(path):
    """Codes of a record file: one code a line, or the model testbench's
    `index code d1 d2 residue2` lines with consecutive indices."""
    try:
        table = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise SpectrumError(f"{path}: {error}") from error
    if table.shape[1] == 1:
        codes = table[:, 0]
    elif table.shape[1] == 5:
        if not np.array_equal(table[:, 0], np.arange(len(table))):
            raise SpectrumError(f"{path}: sample indices are not 0, 1, 2, ...")
        codes = table[:, 1]
    else:
        raise SpectrumError(f"{path}: {table.shape[1]} columns, expected 1 or 5")
    return codes


def check_record(codes, cycles, samples):
    codes = np.asarray(codes, dtype=float)
    if codes.ndim != 1 or len(codes) != samples:
        raise SpectrumError(f"record holds {codes.size} codes, not {samples}")
    if np.any(codes != np.round(codes)) or codes.min() < 0 or codes.max() > 2 ** BITS - 1:
        raise SpectrumError(f"record holds values that are not {BITS}-bit codes")
    if float(cycles) != int(cycles):
        raise SpectrumError(f"{cycles} cycles is not an integer")
    cycles = int(cycles)
    if not 0 < cycles < samples / 2:
        raise SpectrumError(f"{cycles} cycles is outside 1 to {samples // 2 - 1}")
    if math.gcd(cycles, samples) != 1:
        raise SpectrumError(f"{cycles} cycles and {samples} samples are not coprime")
    return codes, cycles


def power_bins(codes):
    """Mean-square contribution of each one-sided bin (codes^2), DC removed."""
    samples = len(codes)
    spectrum = np.fft.rfft(codes - np.mean(codes))
    weight = np.full(len(spectrum), 2.0)
    if samples % 2 == 0:
        weight[-1] = 1.0
    power = weight * np.abs(spectrum) ** 2 / samples ** 2
    power[0] = 0.0
    return power


def measure(codes, cycles, samples):
    """SNDR and SFDR (dB) of a coherent record, and its bin powers (codes^2).

    The two bins beside the signal must stay within 20 dB of the noise floor
    per bin (the larger of 10-bit quantisation and the median bin), or the
    record is not coherent. The margin is wide because the quantisation
    error of a coherent sine is a line spectrum, whose lines beside the
    signal bin reach 13 dB over the floor for sines of 200 to 511 LSB with
    some second and third harmonic.
    """
    codes, cycles = check_record(codes, cycles, samples)
    power = power_bins(codes)

    largest = int(np.argmax(power))
    if largest != cycles:
        raise SpectrumError(f"largest tone in bin {largest}, not in the signal bin {cycles}")

    signal = power[cycles]
    rest = np.delete(power, [0, cycles])
    floor = max(1.0 / (6.0 * samples), float(np.median(rest)) / math.log(2.0))
    leakage = float(np.mean(power[[cycles - 1, cycles + 1]]))
    if leakage > LEAK_FACTOR * floor:
        raise SpectrumError(f"bins beside the signal hold {10 * np.log10(leakage / floor):.1f} dB over the "
                            "noise floor, so the record is not coherent")

    noise = float(np.sum(rest))
    spur = float(np.max(rest))
    if noise <= 0.0 or spur <= 0.0:
        raise SpectrumError("record holds no noise or distortion at all")
    return 10 * np.log10(signal / noise), 10 * np.log10(signal / spur), power


def plot(path, power, sndr_db, sfdr_db, rate=SAMPLE_RATE, label=""):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    samples = 2 * (len(power) - 1)
    frequency = np.arange(len(power)) * rate / samples
    level = 10 * np.log10(np.maximum(power[1:], 1e-30) / (FULL_SCALE ** 2 / 2))
    figure, axes = plt.subplots(figsize=(6, 3.2), dpi=100)
    axes.plot(frequency[1:] / 1e6, level, linewidth=0.7)
    axes.set_xlabel("frequency (MHz)")
    axes.set_ylabel("dBFS")
    axes.set_ylim(max(-140, level.min() - 5), 5)
    axes.set_xlim(0, rate / 2e6)
    axes.grid(True, linewidth=0.3)
    axes.set_title(f"{label}SNDR {sndr_db:.2f} dB, SFDR {sfdr_db:.2f} dB, {samples} samples", fontsize=9)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("record", help="codes, one a line, or the model testbench's sine record")
    parser.add_argument("--cycles", type=float, required=True, help="signal cycles in the record (M)")
    parser.add_argument("--samples", type=int, default=1024, help="record length (N)")
    parser.add_argument("--rate", type=float, default=SAMPLE_RATE, help="sample rate for the plot (Hz)")
    parser.add_argument("--plot", help="write the spectrum to this PNG")
    args = parser.parse_args(argv)

    try:
        codes = read_codes(args.record)
        sndr_db, sfdr_db, power = measure(codes, args.cycles, args.samples)
    except SpectrumError as error:
        print(f"spectrum: {error}", file=sys.stderr)
        return 1

    if args.plot:
        plot(args.plot, power, sndr_db, sfdr_db, args.rate)
    print(f"sndr_db = {sndr_db:.3f}")
    print(f"sfdr_db = {sfdr_db:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

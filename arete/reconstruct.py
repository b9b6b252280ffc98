# ------------------------------------------------------------------------------
# reconstruct.py    Input rebuilt from D1, D2 and the stage-2 residue
# ------------------------------------------------------------------------------
"""Rebuild each sample as D1 Vref/2 + D2 Vref/4 + Vres2/4 and compare it with
the applied sine. Only an offset, a delay within 5 ns of the nominal sampling
instant and an amplitude within 2% of the applied one are fitted, so a
constant, halved or inverted record fails."""

import argparse
import os
import sys

import numpy as np

from arete import waves

VREF = 0.8
LSB = 2 * VREF / 1024
DELAY_RANGE = 5e-9
AMPLITUDE_RANGE = 0.02
LOAD_FOLLOW = 1e-3


class RecordError(ValueError):
    pass


def code_value(high, low):
    """Thermometer pair to -1, 0, +1 (00, 01, 11); 10 is not a code."""
    high = np.asarray(high, dtype=bool)
    low = np.asarray(low, dtype=bool)
    if np.any(high & ~low):
        raise RecordError("code 10 in the record")
    return high.astype(int) + low.astype(int) - 1


def rebuild(d1, d2, residue2):
    residue2 = np.clip(residue2, -VREF, VREF)
    return d1 * VREF / 2 + d2 * VREF / 4 + residue2 / 4


def fit_error(instants, rebuilt, amplitude, frequency, phase=0.0, steps=2001):
    """Largest error (V) of the rebuilt samples against the applied sine,
    with the fitted delay, gain and offset and the error of each sample.

    The applied input is amplitude * sin(2 pi f t + phase); the samples are
    taken at `instants` plus one common delay.
    """
    instants = np.asarray(instants, dtype=float)
    rebuilt = np.asarray(rebuilt, dtype=float)
    best = (np.inf, 0.0, 1.0, 0.0, None)
    delays = np.linspace(-DELAY_RANGE, DELAY_RANGE, steps)
    for delay in delays:
        wave = amplitude * np.sin(2 * np.pi * frequency * (instants + delay) + phase)
        basis = np.column_stack([wave, np.ones_like(wave)])
        (gain, offset), *_ = np.linalg.lstsq(basis, rebuilt, rcond=None)
        gain = float(np.clip(gain, 1 - AMPLITUDE_RANGE, 1 + AMPLITUDE_RANGE))
        offset = float(np.mean(rebuilt - gain * wave))
        errors = rebuilt - gain * wave - offset
        error = np.max(np.abs(errors))
        if error < best[0]:
            best = (float(error), float(delay), gain, offset, errors)
    return best


def read_record(path, start, count, vdd, period=100e-9):
    """D1, D2 and the stage-2 residue of each recorded conversion, and the
    largest distance of the next stage's top plates from RESP/RESN.

    D1 is read late in the stage-1 amplify phase, D2 late in the stage-2 one,
    and the residue just before the next stage samples it. The top plates are
    compared 1 ns before Q1 falls, while the next stage still draws charge; a
    load that lags by more than 1 mV there is not connected as in use, and
    the record gives no figure.
    """
    table = waves.read_wrdata(path, ["d1h", "d1l", "d2h", "d2l", "resp", "resn", "topp", "topn"])
    starts = start + period * np.arange(count)
    half = vdd / 2

    def code(high, low, at):
        return code_value(waves.sample(table[high], at) > half, waves.sample(table[low], at) > half)

    d1 = code("d1h", "d1l", starts + 0.95 * period)
    d2 = code("d2h", "d2l", starts + 1.45 * period)
    at = starts + 1.498 * period
    residue2 = waves.sample(table["resp"], at) - waves.sample(table["resn"], at)
    return d1, d2, residue2, load_follow(table, starts + 1.49 * period)


def load_follow(table, at):
    """Largest distance (V) of the next stage's top plates from RESP/RESN at
    the given instants; over 1 mV the load is not connected as in use."""
    follow = max(np.max(np.abs(waves.sample(table[out], at) - waves.sample(table[top], at)))
                 for out, top in (("resp", "topp"), ("resn", "topn")))
    if not follow <= LOAD_FOLLOW:
        raise RecordError(f"next-stage top plates end {follow * 1e3:.2f} mV from RESP/RESN, over 1 mV")
    return follow


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("table", help="wrdata file of d1h d1l d2h d2l resp resn and the next-stage top plates")
    parser.add_argument("--start", type=float, required=True, help="first recorded conversion's CK rise (s)")
    parser.add_argument("--count", type=int, required=True)
    parser.add_argument("--period", type=float, default=100e-9)
    parser.add_argument("--frequency", type=float, required=True)
    parser.add_argument("--amplitude", type=float, required=True, help="differential peak (V)")
    parser.add_argument("--phase", type=float, default=0.0, help="input phase (rad) at t = 0")
    parser.add_argument("--vdd", type=float, default=None, help="default: $SIGNOFF_VDD")
    parser.add_argument("--dump", help="write the samples to this file")
    args = parser.parse_args(argv)

    vdd = args.vdd if args.vdd is not None else float(os.environ["SIGNOFF_VDD"])
    try:
        d1, d2, residue2, follow = read_record(args.table, args.start, args.count, vdd, args.period)
    except (waves.WaveError, RecordError) as error:
        print(f"reconstruct: {error}", file=sys.stderr)
        return 1

    rebuilt = rebuild(d1, d2, residue2)
    instants = args.start + args.period * (np.arange(args.count) + 0.25)
    error, delay, gain, offset, errors = fit_error(instants, rebuilt, args.amplitude, args.frequency, args.phase)
    phases = np.round(((instants * args.frequency) % 1.0) * 1e6).astype(int)
    if args.dump:
        np.savetxt(args.dump, np.column_stack([instants, d1, d2, residue2, rebuilt]),
                   header="instant d1 d2 residue2 rebuilt")
    print(f"load_follow_mv = {follow * 1e3:.4f}")
    print(f"delay_ns = {delay * 1e9:.4f}")
    print(f"gain = {gain:.5f}")
    print(f"offset_mv = {offset * 1e3:.4f}")
    print(f"distinct_phases = {len(set(phases.tolist()))}")
    print(f"first_error_lsb = {abs(errors[0]) / LSB:.4f}")
    print(f"reconstruction_error_lsb = {error / LSB:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

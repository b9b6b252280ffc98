# ------------------------------------------------------------------------------
# model_bench.py    Model fit at one corner, its spectrum and agreement
# ------------------------------------------------------------------------------
"""Fits the real-number model at the corner that signoff gives, runs its
coherent 43 MHz record in Verilator, and compares its stage-1 residue with the
transistors' at DC levels and in a 43.75 MHz whole-circuit record."""

import argparse
import math
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

from arete import model_fit, spectrum, waves
from arete.reconstruct import VREF, RecordError, code_value, load_follow
from arete.residue import pwl_sources

ROOT = Path(__file__).resolve().parent.parent
MODEL_SOURCES = ("model/frontend_model.sv", "model/sndr_tb.sv")

# ------------------------------------------------------------------------------
# Runs and their timing
# ------------------------------------------------------------------------------

# Residue run: one conversion that sets a full-scale output, then levels whose
# residues are fitted (FIT) or only compared with the model (CHECK). The check
# levels reach both ends of the residue range, where the fit would have to
# extrapolate.
LEVELS = (-0.8, 0.70, -0.55, 0.78, -0.30, 0.30, -0.78, 0.05, -0.10)
FIT = (1, 2, 5, 8)
CHECK = (3, 4, 6, 7)
STAGE2 = (1, 2, 3, 4, 5, 6, 7)
FIRST_CONVERSION = 110e-9
PERIOD = 100e-9
# Residues are read 1 ns before their amplify phase ends, ahead of the
# bottom-plate phase (Q2P, Q1P) that opens the next sample.
READ_EARLY = 1e-9

# Sampling run: conversion 0 warms up, conversions 1 to 8 take a 43.75 MHz
# sine 3/8 of a cycle apart, and conversions 9 to 13 hold the DC levels that
# calibrate each read-out. CK falls 24.8 ns into each conversion.
SINE_FREQUENCY = 43.75e6
SINE_AMPLITUDE = 0.8
SINE_ORIGIN = 124.8e-9
SINE_SAMPLES = 8
CALIBRATION = (-0.8, -0.4, 0.0, 0.4, 0.8)
SAMPLING_CONVERSIONS = 1 + SINE_SAMPLES + len(CALIBRATION)
SAMPLING_CK_FALL = 24.8e-9

# Record run: the whole front end on 35 cycles in 8 conversions, after two
# warm-up conversions whose residues still carry the reset (0.31 and 0.14 mV
# off the model's at ss_cold, where the record's third harmonic then doubles). The phase puts the recorded samples where the
# corners bench takes its own. The bins of an 8-point record are DC 0,
# third harmonic 1, second 2, fundamental 3 (the fifth harmonic also folds
# onto bin 1).
RECORD_CYCLES = 35
RECORD_SAMPLES = 8
RECORD_WARM_UP = 2
RECORD_FREQUENCY = RECORD_CYCLES / RECORD_SAMPLES / PERIOD
RECORD_AMPLITUDE = 0.8
RECORD_PHASE = math.radians(215.55)
RECORD_CK_FALL = 25.05e-9

# Time steps: breakpoints of a bench-only source every STEP from 0.1 ns before
# to 1.5 ns after each sampling CK fall force fine steps there. FINE halves the
# step and divides reltol by 10, for the convergence check (make
# model-converge), which must move no sampled value and no recorded residue by
# 0.1 mV.
REFINE_BEFORE = 0.1e-9
REFINE_AFTER = 1.5e-9
BASE = (10e-12, 3e-4)
FINE = (5e-12, 3e-5)

# ------------------------------------------------------------------------------
# Model record and limits
# ------------------------------------------------------------------------------

SAMPLES = 1024
CYCLES = 307
SEED = 1
JITTER = 1e-12
SWING = 1.0
THRESHOLD = VREF / 4
STAGE1_GAIN = 2.0

FIGURE = re.compile(r"^\s*([a-z0-9_]+)\s*=\s*(\S+)\s*$")


class BenchError(RuntimeError):
    pass


# ------------------------------------------------------------------------------
# Decks and ngspice
# ------------------------------------------------------------------------------

def write_deck(folder, name, title, lines=(), bench=None):
    """Deck that includes the corner's header and cells, then the bench body
    benches/model/BENCH.inc (BENCH defaults to the deck's name)."""
    text = [title,
            f".include {os.environ['SIGNOFF_HEADER']}",
            f".include {os.environ['SIGNOFF_NETLIST']}",
            *lines,
            f".include {ROOT / 'benches' / 'model' / ((bench or name) + '.inc')}",
            ".end", ""]
    path = Path(folder) / f"{name}.sp"
    path.write_text("\n".join(text))
    return path


def run_ngspice(deck):
    log = deck.with_suffix(".log")
    with open(log, "w") as stream:
        status = subprocess.run(["ngspice", "-b", deck.name], cwd=deck.parent,
                                stdout=stream, stderr=subprocess.STDOUT).returncode
    text = log.read_text()
    if status != 0 or re.search(r"^\s*(Error|Fatal)", text, re.MULTILINE):
        raise BenchError(f"{deck.name}: ngspice failed, see {log}")
    return text


def refine_source(centres, step, before=REFINE_BEFORE, after=REFINE_AFTER):
    """A bench-only PWL source whose breakpoints, every `step` from `before`
    ahead of each centre to `after` past it, force the time step there."""
    if step <= 0 or before < 0 or after <= 0:
        raise BenchError("refinement step and window must be positive")
    count = int(round((before + after) / step))
    times = [0.0]
    for centre in sorted(centres):
        start = centre - before
        if start <= times[-1]:
            raise BenchError(f"refinement windows overlap at {centre * 1e9:.2f} ns")
        times += [start + index * step for index in range(count + 1)]
    lines = ["vrefine refine 0 pwl("]
    lines += [f"+ {time * 1e9:.4f}n 0" for time in times]
    lines += ["+ )", "rrefine refine 0 1meg"]
    return lines


def printed_figures(text):
    """Every `name = number` line of a log, the last of each name."""
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            try:
                figures[match.group(1)] = float(match.group(2))
            except ValueError:
                continue
    return figures


def printed(text, name):
    value = printed_figures(text).get(name)
    if value is None or not math.isfinite(value):
        raise BenchError(f"no value printed for {name}")
    return value


class Clock:
    """CPU seconds of the child processes (ngspice, Verilator) by part."""

    def __init__(self):
        self.parts = {}
        self.last = self.now()

    @staticmethod
    def now():
        usage = resource.getrusage(resource.RUSAGE_CHILDREN)
        return usage.ru_utime + usage.ru_stime

    def lap(self, name):
        now = self.now()
        self.parts[name] = self.parts.get(name, 0.0) + now - self.last
        self.last = now


# ------------------------------------------------------------------------------
# Edges and amplify phases
# ------------------------------------------------------------------------------

def crossings(wave, level, rising):
    time, value = wave
    above = value > level
    index = np.nonzero(above[1:] != above[:-1])[0]
    index = index[above[index + 1] == rising]
    return time[index] + (level - value[index]) * (time[index + 1] - time[index]) / (value[index + 1] - value[index])


def edge_in(edges, start, end):
    inside = edges[(edges > start) & (edges < end)]
    if len(inside) != 1:
        raise BenchError(f"{len(inside)} phase edges between {start * 1e9:.1f} and {end * 1e9:.1f} ns")
    return float(inside[0])


def sampling_edges(edges, ck_falls):
    """The Q3P fall that follows each sampling CK fall, which must lie inside
    that fall's refined window."""
    falls = np.array([edge_in(edges, ck_fall - REFINE_BEFORE, ck_fall + 5e-9) for ck_fall in ck_falls])
    late = falls - np.asarray(ck_falls) > REFINE_AFTER
    if np.any(late):
        raise BenchError(f"Q3P falls {(falls - ck_falls)[late] * 1e9} ns after CK, past the refined window")
    return falls


def amplify_phase(table, differential, phase, high, low, vdd):
    """The stage's code and residue 1 ns before its amplify phase ends, and
    the output where the phase began."""
    end = phase[1] - READ_EARLY
    code = code_value(waves.sample(table[high], end) > vdd / 2, waves.sample(table[low], end) > vdd / 2)
    return int(code), float(waves.sample(differential, end)), float(waves.sample(differential, phase[0]))


def stage1_phases(table, vdd, conversions, first=FIRST_CONVERSION):
    """Q2 of each conversion: D1, the stage-1 residue, the output where Q2
    began, and the phase itself."""
    rise, fall = crossings(table["q2"], vdd / 2, True), crossings(table["q2"], vdd / 2, False)
    time, resp = table["resp"]
    differential = (time, resp - table["resn"][1])
    record = {key: [] for key in ("d1", "res1", "start1", "q2")}
    for k in conversions:
        begin = first + k * PERIOD
        q2 = (edge_in(rise, begin + 40e-9, begin + 60e-9), edge_in(fall, begin + 90e-9, begin + 110e-9))
        record["q2"].append(q2)
        for key, value in zip(("d1", "res1", "start1"), amplify_phase(table, differential, q2, "d1h", "d1l", vdd)):
            record[key].append(value)
    return record, differential


def read_residue(path, vdd):
    """Per conversion of the DC run: D1, D2, each stage's residue at the end
    of its amplify phase, the output where that phase began, and the amplify
    phases."""
    table = waves.read_wrdata(path, ["d1h", "d1l", "d2h", "d2l", "resp", "resn", "q1", "q2", "topp", "topn"])
    record, differential = stage1_phases(table, vdd, range(len(LEVELS)))
    rise1, fall1 = crossings(table["q1"], vdd / 2, True), crossings(table["q1"], vdd / 2, False)
    record.update({key: [] for key in ("d2", "res2", "start2", "q1")})
    for k in STAGE2:
        begin = FIRST_CONVERSION + k * PERIOD
        q1 = (edge_in(rise1, begin + 95e-9, begin + 110e-9), edge_in(fall1, begin + 140e-9, begin + 160e-9))
        record["q1"].append(q1)
        for key, value in zip(("d2", "res2", "start2"), amplify_phase(table, differential, q1, "d2h", "d2l", vdd)):
            record[key].append(value)
    load_follow(table, [q1[1] - READ_EARLY for q1 in record["q1"]])
    return record, differential


def settling(differential, phases, targets, starts):
    """Slew and time constant from the amplify phase with the largest step."""
    steps = np.abs(np.asarray(targets) - np.asarray(starts))
    begin, end = phases[int(np.argmax(steps))]
    time, value = differential
    inside = (time >= begin) & (time <= end - READ_EARLY)
    return model_fit.fit_settling(time[inside] - begin, value[inside])


# ------------------------------------------------------------------------------
# Sampling run
# ------------------------------------------------------------------------------

def read_sampling(path):
    """Sampled input of the MDAC1 path and of both sub-ADC1 paths at each sine
    sample, each read-out calibrated by a quartic through the five DC levels.
    The DC levels have no slope, so the calibration holds no tracking error."""
    rows = {}
    for line in Path(path).read_text().splitlines():
        words = line.split()
        if len(words) == 5 and words[0] == "reading":
            rows[int(words[1])] = [float(word) for word in words[2:]]
    if sorted(rows) != list(range(1, SAMPLING_CONVERSIONS)):
        raise BenchError(f"{path}: readings of conversions {sorted(rows)}")
    readings = np.array([rows[k] for k in sorted(rows)])
    sine, levels = readings[:SINE_SAMPLES], readings[SINE_SAMPLES:]
    sampled = []
    for path_index in range(3):
        known = levels[:, path_index]
        if np.any(np.diff(np.sort(known)) <= 0):
            raise BenchError(f"{path}: read-out {path_index} does not separate the DC levels")
        inverse = np.polyfit(known, CALIBRATION, len(CALIBRATION) - 1)
        sampled.append(np.polyval(inverse, sine[:, path_index]))
    return sampled


def sine_input(instants, frequency=SINE_FREQUENCY, amplitude=SINE_AMPLITUDE, origin=SINE_ORIGIN):
    """Level (V) and slope (V/s) of the sampling run's sine at the given
    instants."""
    angle = 2 * np.pi * frequency * (np.asarray(instants, dtype=float) - origin)
    return amplitude * np.sin(angle), amplitude * 2 * np.pi * frequency * np.cos(angle)


def fit_delay(instants, sampled, terms="tracking", **sine):
    """Delay of a path as the sine's own value `delay` earlier, found by
    moving the reference instants until the linear fit leaves no delay, so
    that no delay is linearised. With terms="tracking" the MDAC1 terms of
    model_fit.fit_tracking come too: (delay, tau1, tau2, gain error, offset);
    with terms="path", (delay, gain error, offset)."""
    instants = np.asarray(instants, dtype=float)
    delay = 0.0
    for _ in range(20):
        level, slope = sine_input(instants - delay, **sine)
        if terms == "tracking":
            found = model_fit.fit_tracking(level, slope, sampled)
            extra = found[1:]
        else:
            found = path_delay(level, slope, sampled)
            extra = found[1:]
        delay += found[0]
        if abs(found[0]) < 1e-16:
            return (delay, *extra)
    raise BenchError("path delay does not converge")


def path_delay(level, slope, sampled):
    """Delay (s), gain error and offset (V) of a path, by least squares."""
    basis = np.column_stack([-slope, level, np.ones_like(level)])
    terms, *_ = np.linalg.lstsq(basis, np.asarray(sampled) - level, rcond=None)
    return tuple(float(term) for term in terms)


def tracking_pole(gain_error, frequency=SINE_FREQUENCY):
    """Time constant (s) of the first-order pole that loses `gain_error` of
    the amplitude at `frequency`. A sampled sine at or above its DC
    calibration has no pole."""
    if gain_error >= 0:
        return 0.0
    return math.sqrt((1 + gain_error) ** -2 - 1) / (2 * math.pi * frequency)


def contributions(mdac, high, low, amplitude=SINE_AMPLITUDE, frequency=SINE_FREQUENCY):
    """Largest contribution (V) of each fitted term over a full-scale sine:
    the MDAC1 terms in the stage-1 residue, the sub-ADC1 delays at the
    comparator input."""
    omega = 2 * math.pi * frequency
    delay, tau1, tau2, gain_error = mdac[:4]
    return {
        "delay": STAGE1_GAIN * amplitude * omega * abs(delay),
        "tau1": STAGE1_GAIN * amplitude ** 2 * omega * abs(tau1) / 2,
        "tau2": STAGE1_GAIN * amplitude ** 3 * omega * abs(tau2) * 2 / (3 * math.sqrt(3)),
        "gain": STAGE1_GAIN * amplitude * abs(gain_error),
        "delay_high": amplitude * omega * abs(high[0]),
        "delay_low": amplitude * omega * abs(low[0]),
    }


def run_sampling(folder, vdd, setting, tag):
    """One sampling run: sampled values, Q3P falls, and the fitted terms of
    each path."""
    step, reltol = setting
    ck_falls = SAMPLING_CK_FALL + PERIOD * np.arange(SAMPLING_CONVERSIONS)
    lines = [f".option reltol={reltol:g}", *refine_source(ck_falls, step)]
    deck = write_deck(folder, f"sampling{tag}", "model sampling: both stage-1 paths at 43.75 MHz", lines,
                      bench="sampling")
    for stale in ("readings.txt", "q3p.txt"):
        (deck.parent / stale).unlink(missing_ok=True)
    run_ngspice(deck)
    sampled = read_sampling(deck.parent / "readings.txt")
    table = waves.read_wrdata(deck.parent / "q3p.txt", ["q3p"])
    falls = sampling_edges(crossings(table["q3p"], vdd / 2, False), ck_falls)
    instants = falls[1:1 + SINE_SAMPLES]
    mdac = fit_delay(instants, sampled[0])
    high = fit_delay(instants, sampled[1], terms="path")
    low = fit_delay(instants, sampled[2], terms="path")
    for name in ("readings.txt", "q3p.txt"):
        (deck.parent / name).rename(deck.parent / f"{Path(name).stem}{tag}.txt")
    return {"sampled": np.array(sampled), "falls": falls, "mdac": mdac, "high": high, "low": low,
            "terms": contributions(mdac, high, low)}


# ------------------------------------------------------------------------------
# Record run
# ------------------------------------------------------------------------------

def record_lines(setting=BASE):
    """Input sources and refinement of the whole-circuit record."""
    step, reltol = setting
    phase = math.degrees(RECORD_PHASE)
    ck_falls = [FIRST_CONVERSION + k * PERIOD + RECORD_CK_FALL
                for k in range(RECORD_WARM_UP, RECORD_WARM_UP + RECORD_SAMPLES)]
    return [f"vinp inp_s 0 sin(0.9 {RECORD_AMPLITUDE / 2:g} {RECORD_FREQUENCY:.6g} 0 0 {phase:.4f})",
            f"vinn inn_s 0 sin(0.9 {-RECORD_AMPLITUDE / 2:g} {RECORD_FREQUENCY:.6g} 0 0 {phase:.4f})",
            f".option reltol={reltol:g}", *refine_source(ck_falls, step)], ck_falls


def read_record(path, vdd, ck_falls):
    """Per recorded conversion: the Q3P fall within its conversion (s), D1,
    the stage-1 residue and the output where Q2 began."""
    table = waves.read_wrdata(path, ["d1h", "d1l", "resp", "resn", "q1", "q2", "q3p", "topp", "topn"])
    conversions = range(RECORD_WARM_UP, RECORD_WARM_UP + RECORD_SAMPLES)
    falls = sampling_edges(crossings(table["q3p"], vdd / 2, False), ck_falls)
    record, _ = stage1_phases(table, vdd, conversions)
    begins = FIRST_CONVERSION + PERIOD * np.array(conversions)
    rise1, fall1 = crossings(table["q1"], vdd / 2, True), crossings(table["q1"], vdd / 2, False)
    q1_ends = [edge_in(fall1, begin + 140e-9, begin + 160e-9) for begin in begins[:-1]]
    load_follow(table, [end - READ_EARLY for end in q1_ends])
    return {"offset": falls - begins, "d1": np.array(record["d1"]), "res1": np.array(record["res1"]),
            "start1": np.array(record["start1"])}


def harmonic(values, cycles, order):
    """Amplitude of harmonic `order` of a coherent record of `cycles` input
    cycles, from its own DFT bin. The bin must differ from DC, the
    fundamental's and, for the third harmonic, the second's."""
    values = np.asarray(values, dtype=float)
    samples = len(values)
    if values.ndim != 1 or samples < 4 or not np.all(np.isfinite(values)):
        raise BenchError("a harmonic needs a finite record of at least 4 samples")
    if math.gcd(cycles, samples) != 1:
        raise BenchError(f"{cycles} cycles in {samples} samples is not coherent")

    def folded(k):
        k %= samples
        return min(k, samples - k)

    bin_ = folded(order * cycles)
    others = {folded(0), folded(cycles)} | {folded(k * cycles) for k in range(2, order)}
    if bin_ in others or 2 * bin_ == samples:
        raise BenchError(f"harmonic {order} folds onto bin {bin_}, which it shares")
    return float(2 * abs(np.fft.fft(values)[bin_]) / samples)


# ------------------------------------------------------------------------------
# Model runs
# ------------------------------------------------------------------------------

def build_model(folder):
    objects = Path(folder) / "obj"
    command = ["verilator", "--binary", "--timing", "-O1", "--build-jobs", "1", "--top-module", "sndr_tb",
               "-Mdir", str(objects), "-o", "sndr_tb",
               "-MAKEFLAGS", "OPT_FAST=-O0 OPT_SLOW=-O0 OPT_GLOBAL=-O0",
               *[str(ROOT / source) for source in MODEL_SOURCES]]
    with open(Path(folder) / "verilator.log", "w") as stream:
        if subprocess.run(command, stdout=stream, stderr=subprocess.STDOUT).returncode != 0:
            raise BenchError(f"verilator failed, see {folder}/verilator.log")
    return objects / "sndr_tb"


def run_model(binary, *options):
    result = subprocess.run([str(binary), *options], capture_output=True, text=True)
    if result.returncode != 0:
        raise BenchError(f"model run {' '.join(options)} failed: {result.stdout[-400:]} {result.stderr[-400:]}")


def noiseless(folder, params):
    """The transistors' transient is noiseless, so the model is compared with
    it without noise and jitter."""
    path = Path(folder) / "params_noiseless.txt"
    model_fit.write_params(path, dict(params, s1_noise=0.0, s2_noise=0.0, jitter=0.0))
    return path


def model_levels(binary, folder, params):
    """D1 and stage-1 residue of the model at the residue run's levels."""
    levels = Path(folder) / "levels.txt"
    levels.write_text("".join(f"{level:.6f}\n" for level in LEVELS))
    out = Path(folder) / "model_levels.txt"
    run_model(binary, f"+params={noiseless(folder, params)}", f"+seed={SEED}", f"+levels={levels}", f"+out={out}")
    table = np.loadtxt(out, ndmin=2)
    if table.shape != (len(LEVELS), 5):
        raise BenchError(f"{out}: {table.shape[0]} rows of {table.shape[1]} columns")
    return table[:, 2].astype(int), table[:, 3]


def model_record(binary, folder, params, record):
    """Stage-1 residue of the model for the record's samples, each taken at
    its own Q3P fall. The model uses the transistors' own D1 of each sample,
    so that a decision near a threshold does not count as a Vref error, and
    starts each amplify phase where the transistors' did, so that stage 2
    does not enter."""
    path = Path(folder) / "record_samples.txt"
    path.write_text("".join(f"{offset * 1e12:.4f} {d1:d} {start:.9e}\n"
                            for offset, d1, start in zip(record["offset"], record["d1"], record["start1"])))
    out = Path(folder) / "model_record.txt"
    phase = RECORD_PHASE + 2 * math.pi * RECORD_FREQUENCY * (FIRST_CONVERSION + RECORD_WARM_UP * PERIOD)
    run_model(binary, f"+params={noiseless(folder, params)}", f"+seed={SEED}", f"+record={path}",
              f"+frequency={RECORD_FREQUENCY:.10g}", f"+phase={math.remainder(phase, 2 * math.pi):.12f}",
              f"+amplitude={RECORD_AMPLITUDE:g}", f"+out={out}")
    table = np.loadtxt(out, ndmin=2)
    if table.shape != (RECORD_SAMPLES, 5) or not np.array_equal(table[:, 2], record["d1"]):
        raise BenchError(f"{out}: not one line with the transistors' D1 for each recorded sample")
    return table[:, 3]


def run_record(folder, vdd, setting, tag):
    """One run of the whole-circuit record."""
    lines, ck_falls = record_lines(setting)
    deck = write_deck(folder, f"record{tag}", "model record: whole front end at 43.75 MHz", lines, bench="record")
    (deck.parent / "record.txt").unlink(missing_ok=True)
    run_ngspice(deck)
    (deck.parent / "record.txt").rename(deck.parent / f"record{tag}.txt")
    return read_record(deck.parent / f"record{tag}.txt", vdd, ck_falls)


def record_agreement(transistor, model):
    """Largest difference (V) of the residues and the third-harmonic
    amplitude (V) of the difference."""
    difference = np.asarray(transistor, dtype=float) - np.asarray(model, dtype=float)
    if difference.shape != (RECORD_SAMPLES,):
        raise BenchError(f"{difference.size} record residues, not {RECORD_SAMPLES}")
    return float(np.max(np.abs(difference))), harmonic(difference, RECORD_CYCLES, 3)


# ------------------------------------------------------------------------------
# Bench
# ------------------------------------------------------------------------------

def fit_corner(folder, vdd, clock):
    residue_deck = write_deck(folder, "residue", "model residue: whole front end at DC levels",
                              pwl_sources(LEVELS, first=FIRST_CONVERSION, period=PERIOD))
    run_ngspice(residue_deck)
    record, differential = read_residue(Path(folder) / "residue.txt", vdd)
    clock.lap("residue")

    sampling = run_sampling(folder, vdd, BASE, "")
    clock.lap("sampling")

    noise_log = run_ngspice(write_deck(folder, "noise", "model noise: sampling and amplify noise"))
    clock.lap("noise")

    delay_m, tau1, tau2, gain_error, _ = sampling["mdac"]
    tau_rc = tracking_pole(gain_error)
    pole_delay = math.atan(2 * math.pi * SINE_FREQUENCY * tau_rc) / (2 * math.pi * SINE_FREQUENCY)
    tau_high, tau_low = sampling["high"][0], sampling["low"][0]

    fit = np.array(FIT)
    d1, res1, start1 = (np.array(record[key]) for key in ("d1", "res1", "start1"))
    duration1 = float(np.mean([end - begin for begin, end in record["q2"]]))
    slew1, tau_amp1 = settling(differential, [record["q2"][k] for k in fit], res1[fit], start1[fit])
    gain1, dac1, offset1 = model_fit.fit_residue(np.array(LEVELS)[fit], d1[fit], res1[fit], start1[fit],
                                                 duration1, slew1, tau_amp1, vref=VREF)

    d2, res2, start2 = (np.array(record[key]) for key in ("d2", "res2", "start2"))
    vin2 = res1[list(STAGE2)]
    duration2 = float(np.mean([end - begin for begin, end in record["q1"]]))
    slew2, tau_amp2 = settling(differential, record["q1"], res2, start2)
    gain2, dac2, offset2 = model_fit.fit_residue(vin2, d2, res2, start2, duration2, slew2, tau_amp2, vref=VREF)

    sampled1 = printed(noise_log, "noise_sampling_v")
    sampled2 = printed(noise_log, "noise_stage2_sampled_v")
    amplify2 = printed(noise_log, "noise_amplify2_v")

    params = {
        "vref": VREF, "swing": SWING, "jitter": JITTER,
        "s1_tau_rc": tau_rc, "s1_tau_m": delay_m - pole_delay,
        "s1_tau_s": (tau_high + tau_low) / 2 - pole_delay, "s1_tau1": tau1, "s1_tau2": tau2,
        "s1_gain": gain1, "s1_dac": dac1, "s1_offset": offset1, "s1_slew": slew1, "s1_tau": tau_amp1,
        "s1_noise": sampled1, "s1_th_h": THRESHOLD, "s1_th_l": -THRESHOLD,
        "s2_gain": gain2, "s2_dac": dac2, "s2_offset": offset2, "s2_slew": slew2, "s2_tau": tau_amp2,
        "s2_noise": math.hypot(sampled2, amplify2 / gain2), "s2_th_h": THRESHOLD, "s2_th_l": -THRESHOLD,
    }
    extra = {
        "skew_high_ps": (tau_high - delay_m) * 1e12, "skew_low_ps": (tau_low - delay_m) * 1e12,
        "tracking_gain_error_ppm": gain_error * 1e6,
        "amplify1_ns": duration1 * 1e9, "amplify2_ns": duration2 * 1e9,
        "noise_sampling_uv": sampled1 * 1e6, "noise_stage2_sampled_uv": sampled2 * 1e6,
        "noise_amplify2_uv": amplify2 * 1e6,
    }
    for name, value in sampling["terms"].items():
        extra[f"term_{name}_mv"] = value * 1e3
    return params, extra, record, sampling


def convergence(folder, vdd, base, record):
    """The sampling run and the record again with half the step and a tenth of
    reltol: the largest move of any sampled value, of any term's contribution
    and of any recorded residue."""
    fine = run_sampling(folder, vdd, FINE, "_fine")
    extra = {f"term_{name}_fine_mv": value * 1e3 for name, value in fine["terms"].items()}
    extra["sample_move_mv"] = float(np.max(np.abs(fine["sampled"] - base["sampled"]))) * 1e3
    extra["term_move_mv"] = max(abs(fine["terms"][name] - base["terms"][name]) for name in base["terms"]) * 1e3
    fine_record = run_record(folder, vdd, FINE, "_fine")
    extra["record_move_mv"] = float(np.max(np.abs(fine_record["res1"] - record["res1"]))) * 1e3
    return extra


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR"), help="work folder (default: $SIGNOFF_DIR)")
    parser.add_argument("--converge", action="store_true",
                        default=os.environ.get("MODEL_CONVERGE", "0") not in ("", "0"),
                        help="also run the sampling run and the record at half the step and a tenth of reltol "
                             "(default: $MODEL_CONVERGE)")
    args = parser.parse_args(argv)
    if not args.folder:
        parser.error("no work folder: set SIGNOFF_DIR or give --folder")
    folder = Path(args.folder)
    clock = Clock()
    try:
        vdd = float(os.environ["SIGNOFF_VDD"])
        params, extra, levels_record, sampling = fit_corner(folder, vdd, clock)
        record = run_record(folder, vdd, BASE, "")
        clock.lap("record")
        if args.converge:
            extra.update(convergence(folder, vdd, sampling, record))
            clock.lap("fine")

        params_path = folder / "params.txt"
        model_fit.write_params(params_path, params)
        binary = build_model(folder)
        codes = folder / "codes.txt"
        run_model(binary, f"+params={params_path}", f"+seed={SEED}", f"+samples={SAMPLES}",
                  f"+cycles={CYCLES}", f"+out={codes}")
        sndr, sfdr, _ = spectrum.measure(spectrum.read_codes(codes), CYCLES, SAMPLES)

        model_d1, model_res1 = model_levels(binary, folder, params)
        check = list(CHECK)
        transistor_d1 = np.array(levels_record["d1"])[check]
        if not np.array_equal(model_d1[check], transistor_d1):
            raise BenchError(f"model D1 {model_d1[check]} against transistor D1 {transistor_d1} at the check levels")
        agreement_levels = float(np.max(np.abs(model_res1[check] - np.array(levels_record["res1"])[check])))
        agreement_record, third = record_agreement(record["res1"], model_record(binary, folder, params, record))
        clock.lap("model")
    except (BenchError, model_fit.FitError, RecordError, waves.WaveError, spectrum.SpectrumError, OSError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1

    for name, value in params.items():
        print(f"{name} = {value:.6g}")
    for name, value in extra.items():
        print(f"{name} = {value:.6g}")
    print(f"q3p_spread_ps = {np.ptp(record['offset']) * 1e12:.4f}")
    for name, seconds in clock.parts.items():
        print(f"cpu_{name}_s = {seconds:.1f}")
    print(f"agreement_levels_mv = {agreement_levels * 1e3:.4f}")
    print(f"agreement_record_mv = {agreement_record * 1e3:.4f}")
    print(f"residue_agreement_mv = {max(agreement_levels, agreement_record) * 1e3:.4f}")
    print(f"third_harmonic_mv = {third * 1e3:.4f}")
    print(f"sndr_db = {sndr:.3f}")
    print(f"sfdr_db = {sfdr:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

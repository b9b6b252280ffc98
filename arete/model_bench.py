# ------------------------------------------------------------------------------
# model_bench.py    Model fit at one corner, its spectrum and agreement
# ------------------------------------------------------------------------------
"""Simulates the front end's blocks at the corner that signoff gives (through
$SIGNOFF_HEADER and $SIGNOFF_NETLIST), fits the real-number model to them,
runs the model's coherent 43 MHz record in Verilator and compares its stage-1
residue with the transistors' at levels that the fit did not use."""

import argparse
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from arete import model_fit, spectrum, waves
from arete.reconstruct import VREF, RecordError, code_value, load_follow
from arete.residue import pwl_sources

ROOT = Path(__file__).resolve().parent.parent
MODEL_SOURCES = ("model/frontend_model.sv", "model/sndr_tb.sv")

# Residue run: two warm-up conversions, then levels whose residues are fitted
# (FIT) or only compared with the model (CHECK). The check levels reach both
# ends of the residue range, where the fit would have to extrapolate.
LEVELS = (0.0, -0.8, 0.70, -0.55, 0.78, -0.30, 0.30, -0.78, 0.05, -0.10)
FIT = (2, 3, 6, 9)
CHECK = (4, 5, 7, 8)
STAGE2 = (2, 3, 4, 5, 6, 7, 8)
FIRST_CONVERSION = 110e-9
PERIOD = 100e-9
# Residues are read 1 ns before their amplify phase ends, ahead of the
# bottom-plate phase (Q2P, Q1P) that opens the next sample.
READ_EARLY = 1e-9

# Sampling run: eight samples of a 43.75 MHz sine, 3/8 of a cycle apart, then
# 0 V. The crests (samples 2 and 6) and the 0 V reading (row 8) calibrate the
# read-outs.
SINE_FREQUENCY = 43.75e6
SINE_AMPLITUDE = 0.8
SINE_SAMPLES = 8
CALIBRATION = ((2, -SINE_AMPLITUDE), (6, SINE_AMPLITUDE), (8, 0.0))

# Model record
SAMPLES = 1024
CYCLES = 307
SEED = 1
JITTER = 1e-12
SWING = 1.0
THRESHOLD = VREF / 4

FIGURE = re.compile(r"^\s*([a-z0-9_]+)\s*=\s*(\S+)\s*$")


class BenchError(RuntimeError):
    pass


# ------------------------------------------------------------------------------
# Transistor runs
# ------------------------------------------------------------------------------

def write_deck(folder, name, title, lines=()):
    """Deck that includes the corner's header and cells, then the bench body."""
    text = [title,
            f".include {os.environ['SIGNOFF_HEADER']}",
            f".include {os.environ['SIGNOFF_NETLIST']}",
            *lines,
            f".include {ROOT / 'benches' / 'model' / (name + '.inc')}",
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
    if status != 0 or re.search(r"^\s*Error", text, re.MULTILINE):
        raise BenchError(f"{deck.name}: ngspice failed, see {log}")
    return text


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


def amplify_phase(table, differential, phase, high, low, vdd):
    """The stage's code and residue 1 ns before its amplify phase ends, and
    the output where the phase began."""
    end = phase[1] - READ_EARLY
    code = code_value(waves.sample(table[high], end) > vdd / 2, waves.sample(table[low], end) > vdd / 2)
    return int(code), float(waves.sample(differential, end)), float(waves.sample(differential, phase[0]))


def read_residue(path, vdd):
    """Per conversion: D1, D2, each stage's residue at the end of its amplify
    phase, the output where that phase began, and the amplify phases."""
    table = waves.read_wrdata(path, ["d1h", "d1l", "d2h", "d2l", "resp", "resn", "q1", "q2", "topp", "topn"])
    rise2, fall2 = crossings(table["q2"], vdd / 2, True), crossings(table["q2"], vdd / 2, False)
    rise1, fall1 = crossings(table["q1"], vdd / 2, True), crossings(table["q1"], vdd / 2, False)
    time, resp = table["resp"]
    differential = (time, resp - table["resn"][1])

    record = {key: [] for key in ("d1", "res1", "start1", "q2", "d2", "res2", "start2", "q1")}
    for k in range(len(LEVELS)):
        begin = FIRST_CONVERSION + k * PERIOD
        q2 = (edge_in(rise2, begin + 40e-9, begin + 60e-9), edge_in(fall2, begin + 90e-9, begin + 110e-9))
        record["q2"].append(q2)
        for key, value in zip(("d1", "res1", "start1"), amplify_phase(table, differential, q2, "d1h", "d1l", vdd)):
            record[key].append(value)
        if k in STAGE2:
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


def read_sampling(path):
    """Sampled input of the MDAC1 path and of both sub-ADC1 paths at each sine
    sample, each read-out calibrated by a parabola through three known levels."""
    rows = {}
    for line in Path(path).read_text().splitlines():
        words = line.split()
        if len(words) == 5 and words[0] == "reading":
            rows[int(words[1])] = [float(word) for word in words[2:]]
    if sorted(rows) != list(range(1, SINE_SAMPLES + 2)):
        raise BenchError(f"{path}: readings of conversions {sorted(rows)}")
    readings = np.array([rows[k] for k in sorted(rows)])
    known = np.array([readings[index] for index, _ in CALIBRATION])
    levels = np.array([level for _, level in CALIBRATION])
    sampled = []
    for path_index in range(3):
        inverse = np.polyfit(known[:, path_index], levels, 2)
        sampled.append(np.polyval(inverse, readings[:SINE_SAMPLES, path_index]))
    return sampled


def sine_points():
    theta = 2 * np.pi * 0.375 * np.arange(SINE_SAMPLES)
    level = SINE_AMPLITUDE * np.sin(theta)
    slope = SINE_AMPLITUDE * 2 * np.pi * SINE_FREQUENCY * np.cos(theta)
    return level, slope


def path_delay(level, slope, sampled):
    """Delay (s) of a path, with its gain error and offset, by least squares."""
    basis = np.column_stack([-slope, level, np.ones_like(level)])
    terms, *_ = np.linalg.lstsq(basis, np.asarray(sampled) - level, rcond=None)
    return float(terms[0])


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


def model_levels(binary, folder, params):
    """D1 and stage-1 residue of the model at the residue run's levels. The
    transistors' transient is noiseless, so the model runs without noise and
    jitter here."""
    quiet = dict(params, s1_noise=0.0, s2_noise=0.0, jitter=0.0)
    quiet_path = Path(folder) / "params_noiseless.txt"
    model_fit.write_params(quiet_path, quiet)
    levels = Path(folder) / "levels.txt"
    levels.write_text("".join(f"{level:.6f}\n" for level in LEVELS))
    out = Path(folder) / "model_levels.txt"
    run_model(binary, f"+params={quiet_path}", f"+seed={SEED}", f"+levels={levels}", f"+out={out}")
    table = np.loadtxt(out, ndmin=2)
    if table.shape != (len(LEVELS), 5):
        raise BenchError(f"{out}: {table.shape[0]} rows of {table.shape[1]} columns")
    return table[:, 2].astype(int), table[:, 3]


# ------------------------------------------------------------------------------
# Bench
# ------------------------------------------------------------------------------

def fit_corner(folder, vdd):
    residue_deck = write_deck(folder, "residue", "model residue: whole front end at DC levels",
                              pwl_sources(LEVELS, first=FIRST_CONVERSION, period=PERIOD))
    run_ngspice(residue_deck)
    record, differential = read_residue(Path(folder) / "residue.txt", vdd)

    run_ngspice(write_deck(folder, "sampling", "model sampling: both stage-1 paths at 43.75 MHz"))
    vx, vyh, vyl = read_sampling(Path(folder) / "readings.txt")

    noise_log = run_ngspice(write_deck(folder, "noise", "model noise: sampling and amplify noise"))

    level, slope = sine_points()
    tau_m, tau1, tau2, _, _ = model_fit.fit_tracking(level, slope, vx)
    tau_high, tau_low = path_delay(level, slope, vyh), path_delay(level, slope, vyl)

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
        "s1_tau_m": tau_m, "s1_tau_s": (tau_high + tau_low) / 2, "s1_tau1": tau1, "s1_tau2": tau2,
        "s1_gain": gain1, "s1_dac": dac1, "s1_offset": offset1, "s1_slew": slew1, "s1_tau": tau_amp1,
        "s1_noise": sampled1, "s1_th_h": THRESHOLD, "s1_th_l": -THRESHOLD,
        "s2_gain": gain2, "s2_dac": dac2, "s2_offset": offset2, "s2_slew": slew2, "s2_tau": tau_amp2,
        "s2_noise": math.hypot(sampled2, amplify2 / gain2), "s2_th_h": THRESHOLD, "s2_th_l": -THRESHOLD,
    }
    extra = {
        "skew_high_ps": (tau_high - tau_m) * 1e12, "skew_low_ps": (tau_low - tau_m) * 1e12,
        "amplify1_ns": duration1 * 1e9, "amplify2_ns": duration2 * 1e9,
        "noise_sampling_uv": sampled1 * 1e6, "noise_stage2_sampled_uv": sampled2 * 1e6,
        "noise_amplify2_uv": amplify2 * 1e6,
    }
    return params, extra, record


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR"), help="work folder (default: $SIGNOFF_DIR)")
    args = parser.parse_args(argv)
    if not args.folder:
        parser.error("no work folder: set SIGNOFF_DIR or give --folder")
    folder = Path(args.folder)
    try:
        vdd = float(os.environ["SIGNOFF_VDD"])
        params, extra, record = fit_corner(folder, vdd)
        params_path = folder / "params.txt"
        model_fit.write_params(params_path, params)

        binary = build_model(folder)
        codes = folder / "codes.txt"
        run_model(binary, f"+params={params_path}", f"+seed={SEED}", f"+samples={SAMPLES}",
                  f"+cycles={CYCLES}", f"+out={codes}")
        sndr, sfdr, _ = spectrum.measure(spectrum.read_codes(codes), CYCLES, SAMPLES)

        model_d1, model_res1 = model_levels(binary, folder, params)
        check = list(CHECK)
        transistor_d1 = np.array(record["d1"])[check]
        if not np.array_equal(model_d1[check], transistor_d1):
            raise BenchError(f"model D1 {model_d1[check]} against transistor D1 {transistor_d1} at the check levels")
        agreement = np.max(np.abs(model_res1[check] - np.array(record["res1"])[check]))
    except (BenchError, model_fit.FitError, RecordError, waves.WaveError, spectrum.SpectrumError, OSError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1

    for name, value in params.items():
        print(f"{name} = {value:.6g}")
    for name, value in extra.items():
        print(f"{name} = {value:.6g}")
    print(f"residue_agreement_mv = {agreement * 1e3:.4f}")
    print(f"sndr_db = {sndr:.3f}")
    print(f"sfdr_db = {sfdr:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

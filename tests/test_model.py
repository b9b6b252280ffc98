# ------------------------------------------------------------------------------
# test_model.py    Known-answer tests of the model, its FFT and its fits
# ------------------------------------------------------------------------------

import math
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from arete import model_bench, model_fit, spectrum

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
MODEL = [ROOT / "model" / "frontend_model.sv", ROOT / "model" / "sndr_tb.sv"]
SAMPLES = 8192
CYCLES = 2039


def sine_codes(amplitude, cycles=CYCLES, samples=SAMPLES, harmonic=0.0, frequency_error=0.0):
    """10-bit codes of a sine of `amplitude` LSB, with a second harmonic of
    relative amplitude `harmonic`."""
    angle = 2 * np.pi * (cycles + frequency_error) * np.arange(samples) / samples + 0.2
    wave = amplitude * (np.sin(angle) + harmonic * np.sin(2 * angle + 1.0))
    return np.clip(np.round(511.5 + wave), 0, 1023)


# ------------------------------------------------------------------------------
# Spectrum
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("amplitude", [511.3, 450.2])
def test_quantised_sine_gives_quantisation_sndr(amplitude):
    sndr_db, _, _ = spectrum.measure(sine_codes(amplitude), CYCLES, SAMPLES)
    expected = 6.02 * 10 + 1.76 + 20 * math.log10(amplitude / 512)
    assert sndr_db == pytest.approx(expected, abs=0.1)


def test_second_harmonic_sets_sfdr():
    _, sfdr_db, power = spectrum.measure(sine_codes(400.0, harmonic=1e-3), CYCLES, SAMPLES)
    assert sfdr_db == pytest.approx(60.0, abs=0.2)
    assert power[2 * CYCLES] == np.max(np.delete(power, [0, CYCLES]))


@pytest.mark.parametrize("frequency_error", [0.01, -0.3])
def test_non_coherent_record_fails(frequency_error):
    with pytest.raises(spectrum.SpectrumError, match="not coherent"):
        spectrum.measure(sine_codes(450.0, frequency_error=frequency_error), CYCLES, SAMPLES)


@pytest.mark.parametrize("cycles", [2039.5, 2038, 4097])
def test_bad_cycle_count_fails(cycles):
    with pytest.raises(spectrum.SpectrumError):
        spectrum.measure(sine_codes(450.0), cycles, SAMPLES)


def test_truncated_record_fails(tmp_path):
    record = tmp_path / "codes.txt"
    np.savetxt(record, sine_codes(450.0, cycles=307, samples=1024)[:1000], fmt="%d")
    assert spectrum.main([str(record), "--cycles", "307", "--samples", "1024"]) == 1


def test_record_file_gives_figures(tmp_path, capsys):
    codes = sine_codes(450.0, cycles=307, samples=1024)
    table = np.column_stack([np.arange(1024), codes, np.zeros(1024), np.zeros(1024), np.zeros(1024)])
    record = tmp_path / "codes.txt"
    np.savetxt(record, table, fmt="%g")
    assert spectrum.main([str(record), "--cycles", "307", "--plot", str(tmp_path / "spectrum.png")]) == 0
    assert "sndr_db = " in capsys.readouterr().out
    assert (tmp_path / "spectrum.png").stat().st_size > 0


# ------------------------------------------------------------------------------
# Fits
# ------------------------------------------------------------------------------

SLEW = 300e6
TAU = 3e-9


@pytest.mark.parametrize("start, target", [(-0.9, 0.8), (0.9, -0.7)])
def test_settling_fit_returns_slew_and_tau(start, target):
    time = np.linspace(0, 48e-9, 2401)
    vout = target + model_fit.settling_error(target - start, time, SLEW, TAU)
    slew, tau = model_fit.fit_settling(time, vout)
    assert slew == pytest.approx(SLEW, rel=1e-3)
    assert tau == pytest.approx(TAU, rel=1e-3)


def test_settling_error_ends_of_phase():
    assert model_fit.settling_error(1.2, 0.0, SLEW, TAU) == pytest.approx(-1.2)
    assert model_fit.settling_error(-1.2, 1e-9, SLEW, TAU) == pytest.approx(0.9)
    assert model_fit.settling_error(0.1, 6e-9, SLEW, TAU) == pytest.approx(-0.1 * math.exp(-2))


def test_residue_fit_returns_gain_dac_and_offset():
    vin = np.linspace(-0.8, 0.8, 17)
    d = np.where(vin > 0.2, 1, np.where(vin < -0.2, -1, 0))
    vstart = np.where(np.arange(17) % 2 == 0, -0.9, 0.9)
    target = 1.9 * vin - 0.95 * d * 0.8 + 0.003
    duration = 14e-9
    residue = target + model_fit.settling_error(target - vstart, duration, SLEW, TAU)
    assert np.max(np.abs(residue - target)) > 5e-3
    gain, dac, offset = model_fit.fit_residue(vin, d, residue, vstart, duration, SLEW, TAU)
    assert gain == pytest.approx(1.9, abs=1e-6)
    assert dac == pytest.approx(0.95, abs=1e-6)
    assert offset == pytest.approx(0.003, abs=1e-7)


def test_tracking_fit_returns_taus():
    angle = np.linspace(0, 2 * np.pi, 24, endpoint=False)
    level = 0.8 * np.sin(angle)
    slope = 0.8 * 2 * np.pi * 43e6 * np.cos(angle)
    sampled = level - slope * (20e-12 + 1e-12 * level + 0.5e-12 * level ** 2) + 1e-3 * level + 2e-3
    tau_m, tau1, tau2, gain_error, offset = model_fit.fit_tracking(level, slope, sampled)
    assert tau_m == pytest.approx(20e-12, rel=1e-6)
    assert tau1 == pytest.approx(1e-12, rel=1e-6)
    assert tau2 == pytest.approx(0.5e-12, rel=1e-6)
    assert gain_error == pytest.approx(1e-3, rel=1e-6)
    assert offset == pytest.approx(2e-3, rel=1e-6)


def test_tracking_fit_refuses_too_few_points():
    with pytest.raises(model_fit.FitError, match="unknowns"):
        model_fit.fit_tracking([0.1, 0.2, 0.3, 0.4], [1e8, 2e8, 3e8, 4e8], [0.1, 0.2, 0.3, 0.4])


def test_noise_integral_of_rising_density():
    freq = np.logspace(0, 9, 91)
    density = np.sqrt(1e-16 * freq)
    rms = model_fit.integrate_noise(freq, density, 1e3, 1e8)
    assert rms == pytest.approx(math.sqrt(1e-16 * (1e16 - 1e6) / 2), rel=1e-9)


# ------------------------------------------------------------------------------
# Parameter file
# ------------------------------------------------------------------------------

def test_parameter_file_round_trip(tmp_path):
    values = model_fit.read_params(CASES / "model_realistic.txt")
    model_fit.write_params(tmp_path / "params.txt", values)
    assert model_fit.read_params(tmp_path / "params.txt") == values


def test_parameter_file_with_missing_name_fails(tmp_path):
    lines = (CASES / "model_ideal.txt").read_text().splitlines()
    path = tmp_path / "params.txt"
    path.write_text("\n".join(line for line in lines if not line.startswith("s2_tau ")) + "\n")
    with pytest.raises(model_fit.FitError, match="s2_tau"):
        model_fit.read_params(path)


def test_parameter_file_with_unknown_name_fails(tmp_path):
    path = tmp_path / "params.txt"
    path.write_text((CASES / "model_ideal.txt").read_text() + "s3_gain 2\n")
    with pytest.raises(model_fit.FitError, match="s3_gain"):
        model_fit.read_params(path)


# ------------------------------------------------------------------------------
# Model in Verilator and Icarus
# ------------------------------------------------------------------------------

def run_sine(command, params, record):
    subprocess.run(command + [f"+params={params}", "+seed=1", "+cycles=307", f"+out={record}"],
                   check=True, capture_output=True, text=True, timeout=60)
    return spectrum.measure(spectrum.read_codes(record), 307, 1024)


@pytest.fixture(scope="module")
def model_binary(tmp_path_factory):
    """One Verilator build of the model and its testbench."""
    assert shutil.which("verilator"), "verilator is not installed"
    folder = tmp_path_factory.mktemp("verilator")
    subprocess.run(["verilator", "--binary", "--timing", "-O1", "--build-jobs", "1",
                    "--top-module", "sndr_tb", "-Mdir", str(folder / "obj"), "-o", "sndr_tb",
                    "-MAKEFLAGS", "OPT_FAST=-O0 OPT_SLOW=-O0 OPT_GLOBAL=-O0", *map(str, MODEL)],
                   check=True, capture_output=True, text=True, timeout=300)
    return folder / "obj" / "sndr_tb"


def test_model_sndr(model_binary, tmp_path):
    assert shutil.which("iverilog"), "iverilog is not installed"
    model = [str(model_binary)]

    ideal_db, _, _ = run_sine(model, CASES / "model_ideal.txt", tmp_path / "ideal.txt")
    assert ideal_db > 59

    # Cf 25% over Cs lowers both the residue gain and the DAC step
    large_cf = tmp_path / "large_cf.txt"
    text = (CASES / "model_ideal.txt").read_text()
    large_cf.write_text(text.replace("s1_gain     2\n", "s1_gain     1.8\n").replace("s1_dac      1\n", "s1_dac      0.8\n"))
    assert model_fit.read_params(large_cf)["s1_dac"] == 0.8
    large_cf_db, _, _ = run_sine(model, large_cf, tmp_path / "large_cf_codes.txt")
    assert large_cf_db < 55

    missing = tmp_path / "missing.txt"
    missing.write_text(text.replace("s1_noise    0\n", ""))
    result = subprocess.run(model + [f"+params={missing}", "+cycles=307", f"+out={tmp_path / 'none.txt'}"],
                            capture_output=True, text=True, timeout=60)
    assert result.returncode != 0 and "s1_noise" in result.stdout + result.stderr

    subprocess.run(["iverilog", "-g2012", "-o", str(tmp_path / "sndr_tb.vvp"), *map(str, MODEL)],
                   check=True, capture_output=True, text=True, timeout=60)
    run_sine(["vvp", "-n", str(tmp_path / "sndr_tb.vvp")], CASES / "model_ideal.txt", tmp_path / "icarus.txt")
    verilator_codes = np.loadtxt(tmp_path / "ideal.txt")[:, :4]
    icarus_codes = np.loadtxt(tmp_path / "icarus.txt")[:, :4]
    assert np.array_equal(verilator_codes, icarus_codes)


# ------------------------------------------------------------------------------
# Model against a transistor record
# ------------------------------------------------------------------------------

def read_record_case(path):
    table = np.loadtxt(path, ndmin=2)
    return {"offset": table[:, 0] * 1e-12, "d1": table[:, 1].astype(int), "res1": table[:, 2],
            "start1": table[:, 3]}


def record_figures(binary, folder, params, record):
    folder.mkdir()
    return model_bench.record_agreement(record["res1"], model_bench.model_record(binary, folder, params, record))


def test_record_agreement_catches_a_tenfold_third_order_term(model_binary, tmp_path):
    record = read_record_case(CASES / "model_record_tt.txt")
    params = model_fit.read_params(CASES / "model_params_tt.txt")
    agreement, third = record_figures(model_binary, tmp_path / "fitted", params, record)
    assert agreement < 1e-3 and third < 0.25e-3

    tenfold = dict(params, s1_tau2=10 * params["s1_tau2"])
    agreement, third = record_figures(model_binary, tmp_path / "tenfold", tenfold, record)
    assert agreement > 1e-3
    assert third > 0.25e-3


def test_model_takes_the_transistors_d1(model_binary, tmp_path):
    record = read_record_case(CASES / "model_record_tt.txt")
    # a wide swing, so that no flipped residue clips
    params = dict(model_fit.read_params(CASES / "model_params_tt.txt"), swing=3.0)
    flipped = dict(record, d1=-record["d1"])
    (tmp_path / "model").mkdir()
    model = model_bench.model_record(model_binary, tmp_path / "model", params, flipped)
    steps = model - model_bench.model_record(model_binary, tmp_path / "model", params, record)
    assert np.allclose(steps, 2 * params["s1_dac"] * params["vref"] * record["d1"], atol=2e-3)


def test_garbled_record_fails(model_binary, tmp_path):
    record = read_record_case(CASES / "model_record_tt.txt")
    params = model_fit.read_params(CASES / "model_params_tt.txt")
    late = dict(record, offset=record["offset"] + 30e-9)
    with pytest.raises(model_bench.BenchError, match="out of range"):
        model_bench.model_record(model_binary, tmp_path, params, late)

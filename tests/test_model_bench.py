# ------------------------------------------------------------------------------
# test_model_bench.py    Read-outs, delays and agreement of the model bench
# ------------------------------------------------------------------------------

import math

import numpy as np
import pytest

from arete import model_bench

OMEGA = 2 * np.pi * model_bench.SINE_FREQUENCY
# Q3P falls 25.1 ns into each conversion, with a few ps of scatter
INSTANTS = 124.8e-9 + 0.3e-9 + np.arange(8) * 100e-9 + np.array([0, 1.2, -0.7, 0.4, 1.8, -1.1, 0.2, 0.9]) * 1e-12


def delayed(instants, delay, tau1=0.0, tau2=0.0, pole=0.0):
    """The sampling run's sine, behind a first-order pole, taken `delay` +
    tau1 v + tau2 v^2 before each instant."""
    gain = 1 / math.sqrt(1 + (OMEGA * pole) ** 2)
    shift = math.atan(OMEGA * pole) / OMEGA

    def tracked(t):
        return gain * model_bench.SINE_AMPLITUDE * np.sin(OMEGA * (t - shift - model_bench.SINE_ORIGIN))

    level = tracked(instants - delay)
    return tracked(instants - delay - tau1 * level - tau2 * level ** 2)


def write_readings(path, sampled, rows=None):
    """Readings of three paths through known read-outs: inverting and bent
    for X1, attenuating with offsets and a cubic for the Y1 islands."""
    readout = [(-0.81, 0.02, 0.0, 0.003), (0.4, -0.02, 0.01, 0.1), (0.38, 0.02, -0.01, -0.1)]
    values = [np.asarray(path_values) for path_values in sampled]
    lines = []
    for index in range(1, model_bench.SAMPLING_CONVERSIONS):
        if rows is not None and index not in rows:
            continue
        if index <= model_bench.SINE_SAMPLES:
            inputs = [path_values[index - 1] for path_values in values]
        else:
            inputs = [model_bench.CALIBRATION[index - 1 - model_bench.SINE_SAMPLES]] * 3
        cells = [gain * value + bend * value ** 2 + cubic * value ** 3 + offset
                 for (gain, bend, cubic, offset), value in zip(readout, inputs)]
        lines.append("reading {} {}".format(index, " ".join(f"{cell:.12g}" for cell in cells)))
    path.write_text("\n".join(lines) + "\n")


# ------------------------------------------------------------------------------
# Sampling run
# ------------------------------------------------------------------------------

def test_calibrated_read_outs_return_the_samples(tmp_path):
    sampled = [delayed(INSTANTS, delay) for delay in (235e-12, 240e-12, 242e-12)]
    write_readings(tmp_path / "readings.txt", sampled)
    found = model_bench.read_sampling(tmp_path / "readings.txt")
    # a quartic through five levels leaves 0.2 uV of a bend and 0.15 mV of a cubic
    for path_index, error in enumerate((1e-6, 0.2e-3, 0.2e-3)):
        assert np.max(np.abs(found[path_index] - sampled[path_index])) < error


def test_missing_reading_fails(tmp_path):
    sampled = [delayed(INSTANTS, 235e-12)] * 3
    write_readings(tmp_path / "readings.txt", sampled, rows=set(range(1, 13)))
    with pytest.raises(model_bench.BenchError):
        model_bench.read_sampling(tmp_path / "readings.txt")


def test_read_out_that_loses_the_levels_fails(tmp_path):
    sampled = [delayed(INSTANTS, 235e-12)] * 3
    write_readings(tmp_path / "readings.txt", sampled)
    lines = (tmp_path / "readings.txt").read_text().splitlines()
    words = lines[-1].split()
    words[2] = lines[-2].split()[2]
    lines[-1] = " ".join(words)
    (tmp_path / "readings.txt").write_text("\n".join(lines) + "\n")
    with pytest.raises(model_bench.BenchError, match="does not separate"):
        model_bench.read_sampling(tmp_path / "readings.txt")


@pytest.mark.parametrize("delay", [235e-12, -40e-12])
def test_tracking_terms_come_back_without_linearising_the_delay(delay):
    sampled = delayed(INSTANTS, delay, tau1=-1.5e-12, tau2=6e-12)
    found, tau1, tau2, gain_error, offset = model_bench.fit_delay(INSTANTS, sampled)
    assert found == pytest.approx(delay, abs=0.01e-12)
    assert tau1 == pytest.approx(-1.5e-12, abs=0.02e-12)
    assert tau2 == pytest.approx(6e-12, abs=0.05e-12)
    assert abs(gain_error) < 2e-6
    assert abs(offset) < 1e-6


def test_pole_comes_back_from_the_lost_amplitude():
    sampled = delayed(INSTANTS, 190e-12, pole=107e-12)
    delay, _, _, gain_error, _ = model_bench.fit_delay(INSTANTS, sampled)
    pole = model_bench.tracking_pole(gain_error)
    assert gain_error == pytest.approx(1 / math.sqrt(1 + (OMEGA * 107e-12) ** 2) - 1, rel=1e-3)
    assert pole == pytest.approx(107e-12, rel=1e-3)
    assert delay - math.atan(OMEGA * pole) / OMEGA == pytest.approx(190e-12, abs=0.02e-12)
    assert model_bench.tracking_pole(2e-4) == 0.0


def test_late_path_has_the_longer_delay():
    early, late = (model_bench.fit_delay(INSTANTS, delayed(INSTANTS, delay), terms="path")[0]
                   for delay in (235e-12, 241e-12))
    assert late - early == pytest.approx(6e-12, abs=0.01e-12)


def test_contribution_of_each_term_at_full_scale():
    terms = model_bench.contributions((235e-12, 1e-12, 6e-12, -4e-4, 0.0), (240e-12,), (-242e-12,))
    assert terms["tau2"] == pytest.approx(2 * 0.8 ** 3 * OMEGA * 6e-12 * 2 / (3 * math.sqrt(3)), rel=1e-9)
    assert terms["tau2"] * 1e3 == pytest.approx(0.6503, abs=1e-3)
    assert terms["tau1"] == pytest.approx(0.8 ** 2 * OMEGA * 1e-12, rel=1e-9)
    assert terms["gain"] == pytest.approx(2 * 0.8 * 4e-4, rel=1e-9)
    assert terms["delay_low"] == pytest.approx(0.8 * OMEGA * 242e-12, rel=1e-9)


def test_refinement_source_covers_each_window_and_refuses_overlap():
    lines = model_bench.refine_source([10e-9, 20e-9], 10e-12, before=0.1e-9, after=1.5e-9)
    times = [float(line.split()[1].rstrip("n")) * 1e-9 for line in lines[1:-2]]
    assert times[0] == 0.0
    assert len(times) == 1 + 2 * 161
    assert times[1] == pytest.approx(9.9e-9) and times[161] == pytest.approx(11.5e-9)
    assert np.allclose(np.diff(times[1:162]), 10e-12)
    with pytest.raises(model_bench.BenchError, match="overlap"):
        model_bench.refine_source([10e-9, 11e-9], 10e-12)


def test_q3p_fall_outside_its_window_fails():
    ck_falls = np.array([24.8e-9, 124.8e-9])
    edges = ck_falls + np.array([0.6e-9, 0.7e-9])
    assert np.allclose(model_bench.sampling_edges(edges, ck_falls), edges)
    with pytest.raises(model_bench.BenchError, match="past the refined window"):
        model_bench.sampling_edges(ck_falls + np.array([0.6e-9, 1.7e-9]), ck_falls)
    with pytest.raises(model_bench.BenchError, match="0 phase edges"):
        model_bench.sampling_edges(edges[:1], ck_falls)


# ------------------------------------------------------------------------------
# Record and agreement
# ------------------------------------------------------------------------------

def record_angles():
    conversions = model_bench.RECORD_WARM_UP + np.arange(model_bench.RECORD_SAMPLES)
    instants = model_bench.FIRST_CONVERSION + model_bench.PERIOD * conversions + 25.7e-9
    return 2 * np.pi * model_bench.RECORD_FREQUENCY * instants + model_bench.RECORD_PHASE


def test_record_takes_the_corners_bench_phases():
    phases = np.sort(np.degrees(record_angles()) % 360)
    assert len(set(np.round(phases))) == model_bench.RECORD_SAMPLES
    assert np.allclose(np.diff(phases), 45, atol=1e-6)


@pytest.mark.parametrize("amplitude", [0.3e-3, 0.15e-3])
def test_third_harmonic_of_a_record(amplitude):
    angle = record_angles()
    difference = 0.4e-3 + 2e-3 * np.sin(angle + 0.3) + 0.5e-3 * np.cos(2 * angle) + amplitude * np.cos(3 * angle + 1)
    largest, third = model_bench.record_agreement(difference, np.zeros(8))
    assert third == pytest.approx(amplitude, rel=1e-9)
    assert largest == pytest.approx(np.max(np.abs(difference)))
    assert model_bench.harmonic(2e-3 * np.sin(angle), model_bench.RECORD_CYCLES, 3) < 1e-15


def test_harmonic_refuses_shared_bins_and_bad_records():
    with pytest.raises(model_bench.BenchError, match="shares"):
        model_bench.harmonic(np.ones(4), 1, 3)
    with pytest.raises(model_bench.BenchError, match="coherent"):
        model_bench.harmonic(np.ones(8), 6, 3)
    with pytest.raises(model_bench.BenchError):
        model_bench.harmonic([0.1, np.nan, 0.2, 0.3, 0.1, 0.0, 0.2, 0.1], 35, 3)
    with pytest.raises(model_bench.BenchError):
        model_bench.record_agreement(np.zeros(7), np.zeros(7))


# ------------------------------------------------------------------------------
# Edges and printed figures
# ------------------------------------------------------------------------------

def test_phase_edges_are_found_and_counted():
    time = np.linspace(0, 100e-9, 1001)
    value = np.where((time > 20e-9) & (time < 70e-9), 1.8, 0.0)
    rising = model_bench.crossings((time, value), 0.9, True)
    falling = model_bench.crossings((time, value), 0.9, False)
    assert model_bench.edge_in(rising, 10e-9, 30e-9) == pytest.approx(20.05e-9, abs=0.1e-9)
    assert model_bench.edge_in(falling, 60e-9, 80e-9) == pytest.approx(69.95e-9, abs=0.1e-9)
    with pytest.raises(model_bench.BenchError):
        model_bench.edge_in(rising, 30e-9, 60e-9)


def test_printed_figure_must_be_a_number():
    text = "noise_sampling_v = 8.1e-05\nnoise_amplify2_v = nan\n"
    assert model_bench.printed(text, "noise_sampling_v") == pytest.approx(8.1e-5)
    with pytest.raises(model_bench.BenchError):
        model_bench.printed(text, "noise_amplify2_v")
    with pytest.raises(model_bench.BenchError):
        model_bench.printed(text, "noise_stage2_sampled_v")

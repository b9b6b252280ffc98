# ------------------------------------------------------------------------------
# test_model_bench.py    Read-outs and delays of the model bench
# ------------------------------------------------------------------------------

import numpy as np
import pytest

from arete import model_bench


def write_readings(path, sampled, rows=None):
    """Readings of three paths through known read-outs: inverting for X1,
    attenuating with an offset for the Y1 islands."""
    readout = [(-0.81, 0.0, 0.003), (0.4, 0.0, 0.1), (0.38, 0.0, -0.1)]
    values = list(sampled) + [0.0]
    lines = []
    for index, value in enumerate(values, start=1):
        if rows is not None and index not in rows:
            continue
        cells = [gain * value + bend * value ** 2 + offset for gain, bend, offset in readout]
        lines.append("reading {} {}".format(index, " ".join(f"{cell:.12g}" for cell in cells)))
    path.write_text("\n".join(lines) + "\n")


def test_sampled_values_and_delays_come_back(tmp_path):
    level, slope = model_bench.sine_points()
    delays = (-100e-12, -95e-12, -93e-12)
    sampled = [level - slope * delay for delay in delays]
    for path_index in range(3):
        write_readings(tmp_path / f"r{path_index}.txt", sampled[path_index])
    for path_index, delay in enumerate(delays):
        found = model_bench.read_sampling(tmp_path / f"r{path_index}.txt")[path_index]
        assert np.allclose(found, sampled[path_index], atol=1e-9)
        assert model_bench.path_delay(level, slope, found) == pytest.approx(delay, rel=1e-6)


def test_delay_sign_follows_a_late_path():
    level, slope = model_bench.sine_points()
    late = level + slope * 6e-12
    assert model_bench.path_delay(level, slope, late) == pytest.approx(-6e-12, rel=1e-6)


def test_missing_reading_fails(tmp_path):
    level, _ = model_bench.sine_points()
    write_readings(tmp_path / "r.txt", level, rows=set(range(1, 9)))
    with pytest.raises(model_bench.BenchError):
        model_bench.read_sampling(tmp_path / "r.txt")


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

# ------------------------------------------------------------------------------
# test_measure.py    Known-answer tests of the measurement code
# ------------------------------------------------------------------------------

from pathlib import Path

import numpy as np
import pytest

from arete import reconstruct, residue, sine, stress, tables, waves, worst

CASES = Path(__file__).parent / "cases"
FREQUENCY = 42.917e6
AMPLITUDE = 0.8


# ------------------------------------------------------------------------------
# Skew of two sines
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("delay", [37e-12, -120e-12, 2.5e-9])
def test_skew_returns_known_delay(delay):
    times = np.linspace(0, 400e-9, 4001)
    first = 0.8 * np.sin(2 * np.pi * 43.75e6 * times)
    second = 0.8 * np.sin(2 * np.pi * 43.75e6 * (times - delay)) + 0.01
    assert sine.skew(times, first, second, 43.75e6) == pytest.approx(delay, abs=1e-13)


# ------------------------------------------------------------------------------
# Residue error
# ------------------------------------------------------------------------------

def test_residue_gain_error_is_measured():
    vin = np.linspace(-0.8, 0.8, 17)
    d1 = np.where(vin > 0.2, 1, np.where(vin < -0.2, -1, 0))
    gain_error = 1e-3
    output = 2 * (1 - gain_error) * vin - d1 * reconstruct.VREF + 0.005
    error, offset = residue.residue_error(vin, d1, output)
    expected = 2 * gain_error * 0.8
    assert error == pytest.approx(expected, rel=1e-6)
    assert offset == pytest.approx(0.005, abs=1e-9)


def test_residue_of_exact_stage_is_zero():
    vin = np.linspace(-0.8, 0.8, 17)
    d1 = np.where(vin > 0.2, 1, np.where(vin < -0.2, -1, 0))
    error, _ = residue.residue_error(vin, d1, 2 * vin - d1 * reconstruct.VREF)
    assert error == pytest.approx(0.0, abs=1e-12)


# ------------------------------------------------------------------------------
# Worst-case picks
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("values", [[3.0, 7.5, -9.0], [-9.0, 7.5, 3.0]])
def test_worst_picks_in_both_orders(values):
    assert worst.worst_max(values) == 7.5
    assert worst.worst_min(values) == -9.0
    assert worst.worst_abs(values) == 9.0


@pytest.mark.parametrize("values", [[], [1.0, None], [float("nan"), 2.0]])
def test_worst_pick_fails_on_missing_values(values):
    with pytest.raises(ValueError):
        worst.worst_max(values)


# ------------------------------------------------------------------------------
# Raw files
# ------------------------------------------------------------------------------

def test_truncated_raw_file_fails():
    with pytest.raises(waves.WaveError):
        waves.read_wrdata(CASES / "truncated_wrdata.txt", ["a", "b"])


def test_record_too_short_for_its_samples_fails(tmp_path):
    path = tmp_path / "short.txt"
    times = np.linspace(0, 50e-9, 11)
    np.savetxt(path, np.column_stack([times, times]))
    table = waves.read_wrdata(path, ["a"])
    with pytest.raises(waves.WaveError):
        waves.sample(table["a"], [60e-9])


# ------------------------------------------------------------------------------
# Reconstruction
# ------------------------------------------------------------------------------

def ideal_record(count=24, delay=0.6e-9):
    instants = 150e-9 + 100e-9 * np.arange(count) + 25e-9
    vin = AMPLITUDE * np.sin(2 * np.pi * FREQUENCY * (instants + delay))
    d1 = np.where(vin > 0.2, 1, np.where(vin < -0.2, -1, 0))
    residue1 = 2 * vin - d1 * reconstruct.VREF
    d2 = np.where(residue1 > 0.2, 1, np.where(residue1 < -0.2, -1, 0))
    residue2 = 2 * residue1 - d2 * reconstruct.VREF
    return instants, d1, d2, residue2


def lsb_error(instants, rebuilt):
    error, *_ = reconstruct.fit_error(instants, rebuilt, AMPLITUDE, FREQUENCY)
    return error / reconstruct.LSB


def test_ideal_record_passes():
    instants, d1, d2, residue2 = ideal_record()
    assert lsb_error(instants, reconstruct.rebuild(d1, d2, residue2)) < 0.01


def test_error_of_each_sample_is_returned():
    instants, d1, d2, residue2 = ideal_record()
    rebuilt = reconstruct.rebuild(d1, d2, residue2)
    rebuilt[0] += 3 * reconstruct.LSB
    error, _, _, _, errors = reconstruct.fit_error(instants, rebuilt, AMPLITUDE, FREQUENCY)
    assert np.argmax(np.abs(errors)) == 0
    assert errors[0] / reconstruct.LSB > 1
    assert error == pytest.approx(abs(errors[0]))


@pytest.mark.parametrize("damage", ["constant", "halved", "inverted"])
def test_damaged_record_fails(damage):
    instants, d1, d2, residue2 = ideal_record()
    rebuilt = reconstruct.rebuild(d1, d2, residue2)
    rebuilt = {"constant": np.full_like(rebuilt, rebuilt[0]),
               "halved": rebuilt / 2,
               "inverted": -rebuilt}[damage]
    assert lsb_error(instants, rebuilt) > 100


def test_code_ten_is_refused():
    with pytest.raises(reconstruct.RecordError):
        reconstruct.code_value([1, 0], [0, 0])


def write_record(path, lag):
    """wrdata table of a front end whose codes sit at 0 and whose next-stage
    top plates trail RESP/RESN by `lag` volts."""
    time = np.linspace(0, 600e-9, 6001)
    resp = 0.9 + 0.1 * np.sin(2 * np.pi * 3e6 * time)
    resn = 1.8 - resp
    columns = [np.zeros_like(time), np.full_like(time, 1.8)] * 2 + [resp, resn, resp - lag, resn + lag]
    np.savetxt(path, np.column_stack([value for column in columns for value in (time, column)]))


@pytest.mark.parametrize("lag, connected", [(0.4e-3, True), (2e-3, False), (-2e-3, False)])
def test_record_needs_connected_load(tmp_path, lag, connected):
    path = tmp_path / "record.txt"
    write_record(path, lag)
    if connected:
        *_, follow = reconstruct.read_record(path, 110e-9, 4, 1.8)
        assert follow == pytest.approx(abs(lag), rel=1e-6)
    else:
        with pytest.raises(reconstruct.RecordError):
            reconstruct.read_record(path, 110e-9, 4, 1.8)


# ------------------------------------------------------------------------------
# Device voltages
# ------------------------------------------------------------------------------

NETLIST = """
.subckt pair a b c vss
xm1 a b c vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
xm2 c inner vss vss sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35
.ends pair
x1 n1 n2 n3 0 pair
"""


def write_raw(path, vectors, count=None):
    names = list(vectors)
    points = len(vectors[names[0]])
    header = ["Title: test", "Plotname: Transient Analysis", "Flags: real",
              f"No. Variables: {count or len(names)}", f"No. Points: {points}", "Variables:"]
    header += [f"\t{index}\t{name}\tvoltage" for index, name in enumerate(names)]
    table = np.column_stack([vectors[name] for name in names]).astype("<f8")
    path.write_bytes(("\n".join(header) + "\nBinary:\n").encode() + table.tobytes())


def stress_case(tmp_path, inner_peak):
    time = np.linspace(0, 1e-9, 5)
    write_raw(tmp_path / "nodes.raw", {
        "time": time, "v(n1)": np.full(5, 1.0), "v(n2)": np.full(5, 1.5),
        "v(n3)": np.array([0.0, 0.1, 0.2, 0.1, 0.0]), "v(x1.inner)": np.array([0, inner_peak, 0, 0, 0])})
    subcircuits, top = stress.parse(NETLIST)
    return stress.worst(stress.devices(subcircuits, top), stress.read_raw(tmp_path / "nodes.raw"))


@pytest.mark.parametrize("inner_peak, expected", [(2.5, ("x1.xm2", "vgs", 2.5)), (0.5, ("x1.xm1", "vgs", 1.5))])
def test_stress_finds_worst_device(tmp_path, inner_peak, expected):
    peak, name, label = stress_case(tmp_path, inner_peak)
    assert (name, label) == expected[:2]
    assert peak == pytest.approx(expected[2])


def test_stress_garbled_raw_fails(tmp_path):
    time = np.linspace(0, 1e-9, 5)
    write_raw(tmp_path / "nodes.raw", {"time": time, "v(n1)": time}, count=3)
    with pytest.raises(stress.NetlistError):
        stress.read_raw(tmp_path / "nodes.raw")


def test_stress_missing_node_fails(tmp_path):
    time = np.linspace(0, 1e-9, 5)
    write_raw(tmp_path / "nodes.raw", {"time": time, "v(n1)": time})
    subcircuits, top = stress.parse(NETLIST)
    with pytest.raises(stress.NetlistError):
        stress.worst(stress.devices(subcircuits, top), stress.read_raw(tmp_path / "nodes.raw"))


def test_stress_tags_kit_cell_devices():
    netlist = NETLIST + """
.subckt sky130_fd_sc_hd__inv_1 A VGND VNB VPB VPWR Y
X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
.ends
x2 n1 0 0 n2 n2 n3 sky130_fd_sc_hd__inv_1
"""
    subcircuits, top = stress.parse(netlist)
    tags = {name: cell for name, _, cell in stress.devices(subcircuits, top)}
    assert tags == {"x1.xm1": "", "x1.xm2": "", "x2.x0": "sky130_fd_sc_hd__inv_1"}


# ------------------------------------------------------------------------------
# Datasheet tables
# ------------------------------------------------------------------------------

VALUES = """row,where,value,unit,netlist
phase_gaps,ff_hot_1v71,0.2513,ns,schematic
phase_gaps,sf_typ,0.31,ns,schematic
startup,sf_typ,0.4,us,schematic
"""


def test_table_places_each_value_under_its_corner(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text(VALUES)
    table = tables.rst_table(tables.read_values(path), "Crossings", "make crossings").splitlines()
    startup = next(line for line in table if line.startswith("startup"))
    assert startup.split() == ["startup", "us", "not", "run", "0.4"]
    gaps = next(line for line in table if line.startswith("phase_gaps"))
    assert gaps.split() == ["phase_gaps", "ns", "0.2513", "0.31"]


@pytest.mark.parametrize("text", ["", "row,where,value,unit,netlist\nphase_gaps,tt,fast,ns,schematic\n"])
def test_table_refuses_empty_or_garbled_values(tmp_path, text):
    path = tmp_path / "values.csv"
    path.write_text(text)
    with pytest.raises(tables.TableError):
        tables.read_values(path)


def test_summary_takes_worst_and_least_in_both_orders(tmp_path):
    for order in (("12.5", "40.5"), ("40.5", "12.5")):
        path = tmp_path / "values.csv"
        path.write_text("row,where,value,unit,netlist\n"
                        f"threshold,tt sample 1,{order[0]},mV,schematic\n"
                        f"threshold,tt sample 2,{order[1]},mV,schematic\n")
        table = tables.summary_table(tables.read_values(path), "Mismatch", "a run").splitlines()
        assert next(line for line in table if line.startswith("threshold")).split() == \
            ["threshold", "tt", "mV", "2", "12.5", "40.5"]

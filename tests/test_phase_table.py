# ------------------------------------------------------------------------------
# test_phase_table.py    Phase-edge table and driver sources
# ------------------------------------------------------------------------------

from pathlib import Path

import numpy as np
import pytest

from arete import phase_table, waves

CASES = Path(__file__).parent / "cases"
VDD = 1.8


def pulse(edges, start=0, stop=40e-9, ramp=50e-12, points=40001):
    """A 0 to VDD wave with linear ramps centred on the given edges."""
    time = np.linspace(0, stop, points)
    value = np.full_like(time, VDD * start)
    for at, rising in edges:
        ramp_part = np.clip((time - at) / ramp + 0.5, 0, 1)
        target = ramp_part if rising else 1 - ramp_part
        value = np.where(time >= at - ramp / 2, VDD * target, value)
    return time, value


# ------------------------------------------------------------------------------
# Edges of a record
# ------------------------------------------------------------------------------

def test_crossings_find_known_edges_and_senses():
    time, value = pulse([(1.25e-9, True), (3.5e-9, False)])
    found = phase_table.crossings(time, value, VDD / 2)
    assert [rising for _, rising in found] == [True, False]
    assert [t for t, _ in found] == pytest.approx([1.25e-9, 3.5e-9], abs=1e-13)


def test_start_level_of_a_net_held_high():
    time, value = pulse([(2e-9, False)], start=1)
    start, edges = phase_table.node_edges(time, value, VDD)
    assert start == 1
    assert edges[0][1] is False


def test_period_check_passes_repeated_edges_and_fails_moved_ones():
    cycle = [(212.5e-9, True), (260.8e-9, False)]
    edges = cycle + [(t + 100e-9, rising) for t, rising in cycle]
    assert phase_table.check_period("q1_int", edges) == pytest.approx(0, abs=1e-15)
    moved = cycle + [(312.5e-9 + 20e-12, True), (360.8e-9, False)]
    with pytest.raises(phase_table.TableError, match="move by 20.0 ps"):
        phase_table.check_period("q1_int", moved)
    with pytest.raises(phase_table.TableError, match="count or sense"):
        phase_table.check_period("q1_int", cycle + [(312.5e-9, True)])


@pytest.mark.parametrize("inverting", [False, True])
def test_copy_delays_are_read_from_each_input_edge(inverting):
    rise, fall = 80e-12, 130e-12
    time, value = pulse([(5e-9 + rise, not inverting), (20e-9 + fall, inverting)], start=int(inverting))
    delays = phase_table.copy_delays("cq1", time, value, VDD, inverting)
    assert delays[True] == pytest.approx(rise, abs=1e-13)
    assert delays[False] == pytest.approx(fall, abs=1e-13)


def test_copy_of_the_wrong_sense_fails():
    time, value = pulse([(5.1e-9, True), (20.1e-9, False)])
    with pytest.raises(phase_table.TableError, match="right sense after the input rise"):
        phase_table.copy_delays("crun", time, value, VDD, inverting=True)


def test_record_with_missing_columns_fails(tmp_path, monkeypatch):
    for key in ("CORNER", "PROCESS", "VDD", "TEMP", "RES", "CAP"):
        monkeypatch.setenv(f"SIGNOFF_{key}", "1.8" if key == "VDD" else "tt")
    columns = 2 * (len(phase_table.RECORD) - 1)
    np.savetxt(tmp_path / "edges.txt", np.ones((4, columns)))
    with pytest.raises(waves.WaveError, match="columns"):
        phase_table.read_record(tmp_path)


# ------------------------------------------------------------------------------
# Placing the driver edges
# ------------------------------------------------------------------------------

def quiet_nets():
    return {net: [] for net in phase_table.NODES}


def quiet_outputs():
    return {output: [] for output in phase_table.OUTPUTS}


def unit_delays():
    return {net: {True: 0.2e-9, False: 0.4e-9} for net in phase_table.NODES}


def test_edge_is_placed_at_output_less_copy_delay():
    nets, outputs = quiet_nets(), quiet_outputs()
    nets["q1_int"] = [(10.0e-9, True), (20.0e-9, False)]
    outputs["q1"] = [(10.3e-9, True), (20.5e-9, False)]
    placed = phase_table.placed_edges(nets, outputs, unit_delays())
    assert [t for t, _ in placed["q1_int"]] == pytest.approx([10.1e-9, 20.1e-9], abs=1e-15)


def test_inverting_cell_places_the_opposite_edge():
    nets, outputs = quiet_nets(), quiet_outputs()
    nets["divide"] = [(50.3e-9, False)]
    outputs["lat1"] = [(50.9e-9, True)]
    placed = phase_table.placed_edges(nets, outputs, unit_delays())
    assert placed["divide"][0] == pytest.approx((50.5e-9, False))


@pytest.mark.parametrize("latest", ["lat2_int", "chain_ck_1"])
def test_latest_input_edge_causes_the_output_edge(latest):
    nets, outputs = quiet_nets(), quiet_outputs()
    earlier = "chain_ck_1" if latest == "lat2_int" else "lat2_int"
    nets[earlier] = [(0.9e-9, True)]
    nets[latest] = [(1.0e-9, True)]
    nets["divide"] = [(0.5e-9, True)]
    outputs["lat2"] = [(1.3e-9, True)]
    placed = phase_table.placed_edges(nets, outputs, unit_delays())
    assert placed[latest][0][0] == pytest.approx(1.1e-9, abs=1e-15)
    assert placed[earlier][0][0] == pytest.approx(0.9e-9, abs=1e-15)
    assert placed["divide"][0][0] == pytest.approx(0.5e-9, abs=1e-15)


def test_gated_edge_keeps_its_own_time():
    nets, outputs = quiet_nets(), quiet_outputs()
    nets["lat2_int"] = [(1.0e-9, True), (52.5e-9, False)]
    outputs["lat2"] = [(1.3e-9, True)]
    placed = phase_table.placed_edges(nets, outputs, unit_delays())
    assert placed["lat2_int"][1] == (52.5e-9, False)


def test_output_edge_without_a_cause_fails():
    nets, outputs = quiet_nets(), quiet_outputs()
    nets["q3_int"] = [(10e-9, True)]
    outputs["q3"] = [(10.3e-9, True), (30e-9, False)]
    with pytest.raises(phase_table.TableError, match="after its inputs"):
        phase_table.placed_edges(nets, outputs, unit_delays())


# ------------------------------------------------------------------------------
# Driver sources
# ------------------------------------------------------------------------------

def test_period_repeats_until_stop():
    edges = [(110.5e-9, True), (160.3e-9, False), (212.3e-9, True), (260.3e-9, False)]
    out = phase_table.repeated(edges, stop=420e-9)
    assert [round(t * 1e9, 3) for t, _ in out] == [110.5, 160.3, 212.3, 260.3, 312.3, 360.3, 412.3]


def test_net_that_settles_keeps_its_level():
    assert phase_table.repeated([(110.3e-9, True)], stop=2e-6) == [(110.3e-9, True)]


def test_pwl_ramp_is_centred_on_the_edge():
    line = phase_table.pwl_source("q3p_int", 1, [(135.4e-9, False), (212.5e-9, True)])
    assert line == ("vq3p_int q3p_int 0 pwl(0 {vdd} 135.3500n {vdd} 135.4500n 0 "
                    "212.4500n 0 212.5500n {vdd})")


def test_edges_closer_than_a_ramp_fail():
    with pytest.raises(phase_table.TableError, match="closer than 100 ps"):
        phase_table.pwl_source("gap_int", 0, [(161.40e-9, True), (161.45e-9, False)])


# ------------------------------------------------------------------------------
# Table
# ------------------------------------------------------------------------------

def corner_rows(corner="tt", vdd="1.8"):
    rows = []
    for net in phase_table.NODES:
        rows.append({"corner": corner, "process": "tt", "vdd": vdd, "temp": "27", "res": "typ", "cap": "typ",
                     "node": net, "start": "0", "edges": "r110.5000 f160.3000 r212.3000 f260.3000"})
    return rows


def test_table_round_trip(tmp_path):
    path = tmp_path / "edges.csv"
    phase_table.write_table(corner_rows() + corner_rows("ff_hot", "1.89"), path, "a test")
    table = phase_table.read_table(path)
    assert path.read_text().startswith("# Generated by arete/phase_table.py from a test")
    assert sorted(table) == ["ff_hot", "tt"]
    start, edges = table["ff_hot"]["nodes"]["q3p_int"]
    assert start == 0
    assert edges[1] == pytest.approx((160.3e-9, False))


def test_table_missing_a_net_fails():
    with pytest.raises(phase_table.TableError, match="has no edges of q4_int"):
        phase_table.read_table(CASES / "phase_edges_short.csv")


def test_garbled_edge_fails(tmp_path):
    rows = corner_rows()
    rows[3]["edges"] = "r110.5 x160"
    path = tmp_path / "edges.csv"
    phase_table.write_table(rows, path, "a test")
    with pytest.raises(phase_table.TableError, match="unreadable edge"):
        phase_table.read_table(path)


def test_missing_table_fails(tmp_path):
    with pytest.raises(phase_table.TableError):
        phase_table.read_table(tmp_path / "none.csv")


def test_corner_must_match_its_conditions(tmp_path):
    path = tmp_path / "edges.csv"
    phase_table.write_table(corner_rows(), path, "a test")
    table = phase_table.read_table(path)
    conditions = {"process": "tt", "vdd": "1.80", "temp": "27.0", "res": "typ", "cap": "typ"}
    assert phase_table.corner_entry(table, "tt", conditions) is table["tt"]
    with pytest.raises(phase_table.TableError, match="vdd 1.8, this run is at 1.71"):
        phase_table.corner_entry(table, "tt", conditions | {"vdd": "1.71"})
    with pytest.raises(phase_table.TableError, match="no phase edges for corner nokit_slow"):
        phase_table.corner_entry(table, "nokit_slow", conditions)

# ------------------------------------------------------------------------------
# test_threshold_bench.py    Threshold bench command
# ------------------------------------------------------------------------------

import pytest

from arete import threshold_bench

FIGURES_LOG = """conversion 3: nothing wrong
threshold_1h_mv = 199.5
threshold_1l_mv = -197.5
threshold_2h_mv = 184.5
threshold_2l_mv = -186.5
error_1h_mv = 0.5
error_1l_mv = 2.5
error_2h_mv = 15.5
error_2l_mv = 13.5
error_mv = 15.5
"""


def test_figures_are_read_from_the_log():
    figures = threshold_bench.read_figures(FIGURES_LOG)
    assert figures["error_mv"] == 15.5
    assert figures["threshold_2l_mv"] == -186.5


def test_missing_figure_fails_with_the_decks_reason():
    log = "search 2 ended at the window edge: no threshold\n" + "\n".join(
        line for line in FIGURES_LOG.splitlines() if not line.startswith("error_mv"))
    with pytest.raises(threshold_bench.BenchError, match="no error_mv(.|\n)*search 2 ended"):
        threshold_bench.read_figures(log)


def test_transient_stop_is_read_from_the_deck():
    assert threshold_bench.transient_stop(["* deck", "tran 1n 2120n", "resume"]) == pytest.approx(2.12e-6)
    with pytest.raises(threshold_bench.BenchError, match="2 transients"):
        threshold_bench.transient_stop(["tran 1n 2120n", "tran 1n 400n"])


def test_compose_puts_the_corner_first_and_keeps_the_phases_local(tmp_path):
    deck = ["title line", ".include ../spice/stage1.spice", ".include phases.inc", "xq1 a b buf"]
    lines = threshold_bench.compose(deck, "/run/header.spice", "/run/cells.spice", tmp_path / "benches")
    assert lines[:3] == ["title line", ".include /run/header.spice", ".include /run/cells.spice"]
    assert lines[3] == f".include {(tmp_path / 'spice' / 'stage1.spice').resolve()}"
    assert lines[4] == ".include phases.inc"


def test_garbled_figure_fails():
    with pytest.raises(threshold_bench.BenchError, match="unreadable figure"):
        threshold_bench.read_figures(FIGURES_LOG.replace("error_mv = 15.5", "error_mv = 15.5.2"))

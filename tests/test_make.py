# ------------------------------------------------------------------------------
# test_make.py    Bench targets build the drawn sampler first
# ------------------------------------------------------------------------------

import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
BENCH_TARGETS = ("typ", "corners", "crossings", "mismatch", "threshold-network", "phase-edges", "model",
                 "model-converge", "path-frequency", "plots", "signoff", "powerup-slow-ramp")


@pytest.fixture(scope="module")
def fresh_tree(tmp_path_factory):
    """The Makefile and the layout script alone, as in a new clone."""
    tree = tmp_path_factory.mktemp("clone")
    shutil.copy(ROOT / "Makefile", tree)
    (tree / "layout").mkdir()
    shutil.copy(ROOT / "layout" / "sampler.tcl", tree / "layout")
    return tree


def dry_run(tree, target):
    result = subprocess.run(["make", "-n", "-C", str(tree), target], capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    return result.stdout


@pytest.mark.parametrize("target", BENCH_TARGETS)
def test_bench_target_draws_sampler_in_fresh_tree(fresh_tree, target):
    assert "layout/sampler.tcl" in dry_run(fresh_tree, target)


def test_bench_target_keeps_drawn_sampler(fresh_tree):
    gds = fresh_tree / "build" / "gds" / "sampler.gds"
    gds.parent.mkdir(parents=True)
    gds.write_text("")
    try:
        assert "layout/sampler.tcl" not in dry_run(fresh_tree, "typ")
    finally:
        shutil.rmtree(fresh_tree / "build")

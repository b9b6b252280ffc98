# ------------------------------------------------------------------------------
# threshold_bench.py    Threshold search with the corner's phase edges
# ------------------------------------------------------------------------------
"""Writes the driver inputs of the signoff corner from the phase-edge table,
runs benches/threshold.sp on them in $SIGNOFF_DIR and prints its figures."""

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

from arete import phase_table

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "threshold.sp"
TABLE = ROOT / "benches" / "phase_edges.csv"
PHASES = "phases.inc"

COMPARATORS = ("1h", "1l", "2h", "2l")
FIGURES = (tuple(f"threshold_{name}_mv" for name in COMPARATORS)
           + tuple(f"error_{name}_mv" for name in COMPARATORS) + ("error_mv",))

FIGURE = re.compile(r"^\s*([a-z0-9_]+)\s*=\s*(\S+)\s*$")
INCLUDE = re.compile(r"^(\.include\s+)(\S+)\s*$", re.IGNORECASE)
TRAN = re.compile(r"^\s*tran\s+\S+\s+(\S+)", re.IGNORECASE)
UNITS = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


class BenchError(RuntimeError):
    pass


def spice_number(text):
    match = re.fullmatch(r"([-+0-9.eE]+)([fpnum]?)s?", text.strip())
    if not match:
        raise BenchError(f"unreadable time '{text}'")
    return float(match.group(1)) * UNITS.get(match.group(2), 1.0)


def transient_stop(lines):
    """Stop time of the deck's one transient."""
    stops = [spice_number(match.group(1)) for match in map(TRAN.match, lines) if match]
    if len(stops) != 1:
        raise BenchError(f"{len(stops)} transients in the deck, not one")
    return stops[0]


def compose(deck_lines, header, netlist, deck_folder):
    """The run deck: the title, the corner's header and cells, then the deck
    with its includes made absolute, except the phases written beside it."""
    title, *body = deck_lines
    out = [title, f".include {header}", f".include {netlist}"]
    for line in body:
        match = INCLUDE.match(line)
        if match and match.group(2) != PHASES and not os.path.isabs(match.group(2)):
            line = f"{match.group(1)}{(Path(deck_folder) / match.group(2)).resolve()}"
        out.append(line)
    return out + [""]


def read_figures(text):
    """The bench's figures from its log; a missing one fails with the lines
    that the deck printed about it."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match and match.group(1) in FIGURES:
            try:
                found[match.group(1)] = float(match.group(2))
            except ValueError as error:
                raise BenchError(f"unreadable figure: {line.strip()}") from error
    missing = [name for name in FIGURES if name not in found]
    if missing:
        reasons = [line.strip() for line in text.splitlines()
                   if line.startswith(("conversion ", "search "))]
        raise BenchError(f"no {', '.join(missing)}" + "".join(f"\n  {reason}" for reason in reasons))
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--deck", default=str(DECK))
    parser.add_argument("--table", default=str(TABLE))
    args = parser.parse_args(argv)

    try:
        names = ("DIR", "HEADER", "NETLIST", "CORNER") + tuple(key.upper() for key in phase_table.CORNER_KEYS)
        missing = [name for name in names if not os.environ.get(f"SIGNOFF_{name}")]
        if missing:
            raise BenchError(f"no SIGNOFF_{missing[0]} in the environment")
        folder = Path(os.environ["SIGNOFF_DIR"])
        conditions = {key: os.environ[f"SIGNOFF_{key.upper()}"] for key in phase_table.CORNER_KEYS}
        entry = phase_table.corner_entry(phase_table.read_table(args.table), os.environ["SIGNOFF_CORNER"],
                                         conditions)

        deck_lines = Path(args.deck).read_text().splitlines()
        stop = transient_stop(deck_lines) + phase_table.PERIOD
        (folder / PHASES).write_text("\n".join(phase_table.driver_sources(entry, stop)) + "\n")
        run = folder / "threshold.sp"
        run.write_text("\n".join(compose(deck_lines, os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"],
                                         Path(args.deck).parent)))

        log = folder / "threshold.log"
        with open(log, "w") as stream:
            status = subprocess.run(["ngspice", "-b", run.name], cwd=folder, stdout=stream,
                                    stderr=subprocess.STDOUT).returncode
        text = log.read_text()
        if status != 0 or re.search(r"^\s*Error", text, re.MULTILINE):
            raise BenchError(f"ngspice failed, see {log}")
        figures = read_figures(text)
    except (BenchError, phase_table.TableError, OSError) as error:
        print(f"threshold_bench: {error}", file=sys.stderr)
        return 1

    for name in FIGURES:
        print(f"{name} = {figures[name]:g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

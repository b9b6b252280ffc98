# ------------------------------------------------------------------------------
# phase_table.py    Phase generator edges, table and driver sources
# ------------------------------------------------------------------------------
"""Edges of the nets that feed the phase generator's output cells, taken from
the phase_edges bench at each corner, kept in a table (benches/phase_edges.csv)
and written back as 100 ps PWL sources for the threshold bench."""

import argparse
import csv
import math
import os
import sys
from pathlib import Path

import numpy as np

from arete import waves

# Nets of rtl/control.sv that drive the output cells, each with the output
# whose edges place it and that output's copy on a 100 ps edge. RST and LAT1
# invert.
CALIBRATION = {
    "run":        ("rst",  "crun",   True),
    "divide":     ("lat1", "cdiv",   True),
    "q1_raw":     ("q1p",  "cq1p",   False),
    "q1_int":     ("q1",   "cq1",    False),
    "q2_int":     ("q2",   "cq2",    False),
    "q2p_int":    ("q2p",  "cq2p",   False),
    "q2f_int":    ("q2f",  "cq2f",   False),
    "q3_int":     ("q3",   "cq3",    False),
    "q3p_int":    ("q3p",  "cq3p",   False),
    "q4_int":     ("q4",   "cq4",    False),
    "gap_int":    ("qz",   "cqz",    False),
    "lat2_int":   ("lat2", "clat2a", False),
    "chain_ck_1": ("lat2", "clat2b", False),
}
NODES = tuple(CALIBRATION)

# Inputs of each output cell of the generator
CELL_INPUTS = {output: [net for net, (placed, _, _) in CALIBRATION.items() if placed == output]
               for output, _, _ in CALIBRATION.values()}
CELL_INPUTS["lat1"] = ["divide", "rst"]
CELL_INPUTS["lat2"] = ["lat2_int", "chain_ck_1", "divide"]

OUTPUTS = ("rst", "lat1", "q1p", "q1", "q2", "q2p", "q2f", "q3", "q3p", "q4", "qz", "lat2")
COPIES = tuple(copy for _, copy, _ in CALIBRATION.values())
# Columns of benches/phase_edges.sp's record, after the supply level
RECORD = NODES + OUTPUTS + ("step",) + COPIES
STEP_RISE, STEP_FALL = 5e-9, 20e-9
CAUSE_WINDOW = 2e-9

CORNER_KEYS = ("process", "vdd", "temp", "res", "cap")
COLUMNS = ("corner",) + CORNER_KEYS + ("node", "start", "edges")

# Conversion k starts at 110 ns + k * 100 ns. The table holds every edge up to
# the end of conversion 1, and conversion 1 repeats from then on.
PERIOD = 100e-9
REPEAT_FROM = 210e-9
REPEAT_TO = REPEAT_FROM + PERIOD
# At the edges bench's step, the edges of one period repeat in the next within
# 0.01 ps at most corners and within 4 ps at ff, 1.89 V, -40 C
PERIOD_TOLERANCE = 10e-12
EDGE = 100e-12

GENERATOR = "arete/phase_table.py"


class TableError(ValueError):
    pass


# ------------------------------------------------------------------------------
# Edges of a record
# ------------------------------------------------------------------------------

def crossings(time, value, level):
    """Times at which a wave crosses level, each with True for a rise."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    above = value > level
    index = np.nonzero(above[1:] != above[:-1])[0]
    at = time[index] + (level - value[index]) * (time[index + 1] - time[index]) / (value[index + 1] - value[index])
    return [(float(t), bool(rising)) for t, rising in zip(at, above[index + 1])]


def node_edges(time, value, vdd):
    """Start level (0 or 1) and edges of one net, read at half the supply."""
    edges = crossings(time, value, vdd / 2)
    return int(value[0] > vdd / 2), edges


def check_period(name, edges, first=REPEAT_FROM, period=PERIOD, tolerance=PERIOD_TOLERANCE):
    """Largest difference between the edges of one period and those of the
    next, shifted by the period; a different count or sense fails."""
    one = [(t, rising) for t, rising in edges if first <= t < first + period]
    two = [(t - period, rising) for t, rising in edges if first + period <= t < first + 2 * period]
    if len(one) != len(two) or any(a[1] != b[1] for a, b in zip(one, two)):
        raise TableError(f"{name}: the edges of the next period differ in count or sense")
    worst = max((abs(a[0] - b[0]) for a, b in zip(one, two)), default=0.0)
    if worst > tolerance:
        raise TableError(f"{name}: edges move by {worst * 1e12:.1f} ps from one period to the next")
    return worst


def format_edges(edges, stop=REPEAT_TO):
    return " ".join(f"{'r' if rising else 'f'}{t * 1e9:.4f}" for t, rising in edges if t < stop)


def parse_edges(text, where):
    edges = []
    for word in text.split():
        if len(word) < 2 or word[0] not in "rf":
            raise TableError(f"{where}: unreadable edge '{word}'")
        try:
            edges.append((float(word[1:]) * 1e-9, word[0] == "r"))
        except ValueError as error:
            raise TableError(f"{where}: unreadable edge '{word}'") from error
    if any(b[0] <= a[0] for a, b in zip(edges, edges[1:])):
        raise TableError(f"{where}: edges out of order")
    if any(a[1] == b[1] for a, b in zip(edges, edges[1:])):
        raise TableError(f"{where}: two edges of the same sense in a row")
    return edges


def copy_delays(name, time, value, vdd, inverting):
    """Delay of an output cell's copy from its 100 ps input rise and fall."""
    edges = crossings(time, value, vdd / 2)
    delays = {}
    for rising, at in ((True, STEP_RISE), (False, STEP_FALL)):
        after = [edge for edge in edges if at < edge[0] < at + CAUSE_WINDOW]
        if len(after) != 1 or after[0][1] != (rising != inverting):
            sense = "rise" if rising else "fall"
            raise TableError(f"{name}: not one output edge of the right sense after the input {sense}")
        delays[rising] = after[0][0] - at
    return delays


def placed_edges(edges, outputs, delays):
    """Driver edges of every net: each output edge is caused by the latest edge
    of its cell's inputs before it; that input edge is moved to the output
    edge less its copy's delay. Edges that cause no output edge stay."""
    placed = {net: dict(enumerate(edges[net])) for net in NODES}
    for output, output_edges in outputs.items():
        inputs = [(t, rising, net, index) for net in CELL_INPUTS[output]
                  for index, (t, rising) in enumerate(edges[net] if net in edges else outputs[net])]
        for t, rising in output_edges:
            before = [edge for edge in inputs if edge[0] < t]
            if not before:
                raise TableError(f"{output}: edge at {t * 1e9:.3f} ns with no input edge before it")
            cause_t, cause_rising, net, index = max(before)
            if t - cause_t > CAUSE_WINDOW:
                raise TableError(f"{output}: edge at {t * 1e9:.3f} ns, {(t - cause_t) * 1e9:.2f} ns after its inputs")
            if net not in CALIBRATION or CALIBRATION[net][0] != output:
                continue
            if rising != (cause_rising != CALIBRATION[net][2]):
                raise TableError(f"{output}: edge at {t * 1e9:.3f} ns of the wrong sense for {net}")
            placed[net][index] = (t - delays[net][cause_rising], cause_rising)
    return {net: [placed[net][index] for index in sorted(placed[net])] for net in NODES}


def read_record(folder):
    """Table rows of one phase_edges run, with its corner from the environment."""
    path = Path(folder) / "edges.txt"
    table = waves.read_wrdata(path, ("high",) + RECORD)
    time, high = table["high"]
    vdd = float(high[0])
    if not vdd > 0:
        raise TableError(f"{path}: no supply")
    corner = {key: os.environ.get(f"SIGNOFF_{key.upper()}", "") for key in ("corner",) + CORNER_KEYS}
    missing = [key for key, value in corner.items() if not value]
    if missing:
        raise TableError(f"no SIGNOFF_{missing[0].upper()} in the environment")
    if abs(float(corner["vdd"]) - vdd) > 1e-6:
        raise TableError(f"{path}: supply {vdd} V, not the corner's {corner['vdd']} V")
    if time[-1] < REPEAT_TO + PERIOD:
        raise TableError(f"{path}: record ends at {time[-1] * 1e9:.1f} ns")

    starts, edges = {}, {}
    for name in NODES:
        starts[name], edges[name] = node_edges(*table[name], vdd)
    outputs = {name: crossings(*table[name], vdd / 2) for name in OUTPUTS}
    delays = {net: copy_delays(copy, *table[copy], vdd, inverting)
              for net, (_, copy, inverting) in CALIBRATION.items()}
    placed = placed_edges(edges, outputs, delays)

    rows, worst = [], 0.0
    for name in NODES:
        worst = max(worst, check_period(name, placed[name]))
        rows.append({**corner, "node": name, "start": str(starts[name]), "edges": format_edges(placed[name])})
    return rows, worst


# ------------------------------------------------------------------------------
# Table
# ------------------------------------------------------------------------------

def write_table(rows, path, source):
    with open(path, "w", newline="") as handle:
        handle.write(f"# Generated by {GENERATOR} from {source}; rerun it to renew the table.\n")
        writer = csv.DictWriter(handle, fieldnames=COLUMNS, lineterminator="\n")
        writer.writeheader()
        writer.writerows(rows)


def read_table(path):
    """{corner: {process, vdd, temp, res, cap, nodes: {node: (start, edges)}}}"""
    try:
        with open(path, newline="") as handle:
            lines = [line for line in handle if not line.startswith("#")]
    except OSError as error:
        raise TableError(f"{path}: {error}") from error
    reader = csv.DictReader(lines)
    if reader.fieldnames is None or tuple(reader.fieldnames) != COLUMNS:
        raise TableError(f"{path}: columns {reader.fieldnames}, not {COLUMNS}")
    corners = {}
    for number, row in enumerate(reader, start=2):
        where = f"{path}:{number}"
        if None in row or any(row[key] is None for key in COLUMNS):
            raise TableError(f"{where}: unreadable line")
        entry = corners.setdefault(row["corner"], {key: row[key] for key in CORNER_KEYS} | {"nodes": {}})
        if any(entry[key] != row[key] for key in CORNER_KEYS):
            raise TableError(f"{where}: {row['corner']} changes its conditions")
        if row["node"] not in NODES or row["node"] in entry["nodes"]:
            raise TableError(f"{where}: unknown or repeated net {row['node']}")
        if row["start"] not in ("0", "1"):
            raise TableError(f"{where}: start level {row['start']}")
        entry["nodes"][row["node"]] = (int(row["start"]), parse_edges(row["edges"], where))
    if not corners:
        raise TableError(f"{path}: no rows")
    for name, entry in corners.items():
        missing = [node for node in NODES if node not in entry["nodes"]]
        if missing:
            raise TableError(f"{path}: {name} has no edges of {', '.join(missing)}")
    return corners


def corner_entry(table, corner, conditions):
    """The table's entry for a corner, which must have been taken at the same
    process, supply, temperature and resistor and capacitor corners."""
    if corner not in table:
        raise TableError(f"no phase edges for corner {corner}; renew benches/phase_edges.csv")
    entry = table[corner]
    for key in CORNER_KEYS:
        taken, now = entry[key], conditions[key]
        try:
            same = math.isclose(float(taken), float(now), abs_tol=1e-9)
        except ValueError:
            same = taken == now
        if not same:
            raise TableError(f"phase edges of {corner} were taken at {key} {taken}, this run is at {now}")
    return entry


# ------------------------------------------------------------------------------
# Driver sources
# ------------------------------------------------------------------------------

def repeated(edges, stop, first=REPEAT_FROM, period=PERIOD):
    """The edges before first, then those of [first, first + period) once a
    period until stop. A net that settles before first keeps its last level."""
    head = [edge for edge in edges if edge[0] < first]
    cycle = [edge for edge in edges if first <= edge[0] < first + period]
    out, shift = list(head), 0.0
    while cycle and first + shift < stop:
        out += [(t + shift, rising) for t, rising in cycle if t + shift < stop]
        shift += period
    return out


def pwl_source(node, start, edges, edge=EDGE):
    """A PWL source on node whose ramps of `edge` are centred on the edges."""
    times = [t for t, _ in edges]
    if any(b - a < edge for a, b in zip(times, times[1:])):
        raise TableError(f"{node}: two edges closer than {edge * 1e12:.0f} ps")
    if times and times[0] < edge:
        raise TableError(f"{node}: edge at {times[0] * 1e9:.3f} ns, before the first ramp can start")
    level = ("0", "{vdd}")
    points = [f"0 {level[start]}"]
    for t, rising in edges:
        points.append(f"{(t - edge / 2) * 1e9:.4f}n {level[not rising]} {(t + edge / 2) * 1e9:.4f}n {level[rising]}")
    return f"v{node} {node} 0 pwl({' '.join(points)})"


def driver_sources(entry, stop):
    lines = []
    for node in NODES:
        start, edges = entry["nodes"][node]
        lines.append(pwl_source(node, start, repeated(edges, stop)))
    return lines


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    commands = parser.add_subparsers(dest="command", required=True)
    record = commands.add_parser("record", help="after a phase_edges run: its table rows")
    record.add_argument("folder")
    collect = commands.add_parser("collect", help="the table from the runs of every corner")
    collect.add_argument("run", help="--out folder of signoff sim")
    collect.add_argument("--corners", required=True)
    collect.add_argument("--source", required=True)
    collect.add_argument("--out", required=True)
    args = parser.parse_args(argv)

    try:
        if args.command == "record":
            rows, worst = read_record(args.folder)
            with open(Path(args.folder) / "edges.csv", "w", newline="") as handle:
                writer = csv.DictWriter(handle, fieldnames=COLUMNS, lineterminator="\n")
                writer.writeheader()
                writer.writerows(rows)
            print(f"period_change_ps = {worst * 1e12:.3f}")
            print(f"edges = {sum(len(row['edges'].split()) for row in rows)}")
        else:
            rows = []
            for corner in args.corners.split(","):
                path = Path(args.run) / "spec" / "phase_edges" / corner / "edges.csv"
                try:
                    with open(path, newline="") as handle:
                        found = list(csv.DictReader(handle))
                except OSError as error:
                    raise TableError(f"{path}: {error}") from error
                if [row["node"] for row in found] != list(NODES) or any(row["corner"] != corner for row in found):
                    raise TableError(f"{path}: not the rows of {corner}")
                rows += found
            write_table(rows, args.out, args.source)
            read_table(args.out)
    except (TableError, waves.WaveError) as error:
        print(f"phase_table: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

# ------------------------------------------------------------------------------
# stress.py    Worst |Vgs|, |Vgd| and |Vds| of every MOS in a run
# ------------------------------------------------------------------------------
"""Read a run's netlist and its binary rawfile of node voltages, and print the
largest terminal voltage that any MOS device sees. Devices inside kit cells are
reported apart: the kit's cell netlists carry no junction areas, so their
inner stack nodes overshoot on gate coupling alone."""

import argparse
import re
import sys
from pathlib import Path

import numpy as np

MOS = re.compile(r"sky130_fd_pr__(n|p)fet\w*$|sky130_fd_pr__special_nfet\w*$", re.IGNORECASE)
GROUND = {"0", "gnd"}
KIT_CELL = "sky130_fd_sc_"


class NetlistError(ValueError):
    pass


def logical_lines(text):
    """SPICE lines with continuations joined, comments and control blocks dropped."""
    lines, control = [], False
    for raw in text.splitlines():
        line = raw.split("$")[0].rstrip() if " $" in raw or "\t$" in raw else raw.rstrip()
        lower = line.strip().lower()
        if lower.startswith(".control"):
            control = True
        if control:
            control = not lower.startswith(".endc")
            continue
        if not lower or lower.startswith("*"):
            continue
        if line.lstrip().startswith("+") and lines:
            lines[-1] += " " + line.lstrip()[1:]
        else:
            lines.append(line.strip())
    return lines


def parse(text):
    """Subcircuits {name: (ports, body)} and the top-level body."""
    subcircuits, top, current = {}, [], None
    for line in logical_lines(text):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            ports = [word.lower() for word in words[2:] if "=" not in word]
            current = (words[1].lower(), ports, [])
        elif keyword == ".ends":
            if current is None:
                raise NetlistError(".ends without .subckt")
            subcircuits[current[0]] = (current[1], current[2])
            current = None
        elif keyword.startswith("x"):
            (current[2] if current else top).append(words)
    return subcircuits, top


def devices(subcircuits, body, prefix="", mapping=None, found=None, cell=""):
    """Flatten into (device path, [drain, gate, source], kit cell or "") with
    absolute node names."""
    mapping = mapping or {}
    found = [] if found is None else found

    def node(name):
        name = name.lower()
        if name in GROUND:
            return "0"
        return mapping.get(name, prefix + name)

    for words in body:
        nodes = [word for word in words[1:] if "=" not in word]
        model = nodes[-1].lower()
        nodes = nodes[:-1]
        name = words[0].lower()
        if MOS.match(model):
            found.append((prefix + name, [node(nodes[0]), node(nodes[1]), node(nodes[2])], cell))
        elif model in subcircuits:
            ports, inner = subcircuits[model]
            if len(ports) != len(nodes):
                raise NetlistError(f"{prefix}{name}: {len(nodes)} nodes for {len(ports)} ports of {model}")
            devices(subcircuits, inner, f"{prefix}{name}.",
                    {port: node(net) for port, net in zip(ports, nodes)}, found,
                    cell or (model if model.startswith(KIT_CELL) else ""))
    return found


def read_raw(path):
    """Vectors of an ngspice binary rawfile as {name: array}."""
    data = Path(path).read_bytes()
    marker = data.find(b"Binary:\n")
    if marker < 0:
        raise NetlistError(f"{path}: no binary section")
    header = data[:marker].decode("latin-1").splitlines()
    count = points = None
    names = []
    for index, line in enumerate(header):
        if line.startswith("No. Variables:"):
            count = int(line.split(":")[1])
        elif line.startswith("No. Points:"):
            points = int(line.split(":")[1])
        elif line.startswith("Variables:"):
            names = [row.split()[1].lower() for row in header[index + 1:index + 1 + count]]
    if not count or not points or len(names) != count:
        raise NetlistError(f"{path}: unreadable header")
    values = np.frombuffer(data[marker + 8:], dtype="<f8")
    if values.size != count * points:
        raise NetlistError(f"{path}: {values.size} values for {points} points of {count} vectors")
    table = values.reshape(points, count)
    vectors = {}
    for column, name in enumerate(names):
        match = re.fullmatch(r"v\((.*)\)", name)
        vectors[match.group(1) if match else name] = table[:, column]
    return vectors


def worst(found, vectors, start=0.0):
    time = vectors["time"]
    keep = time >= start
    zero = np.zeros(int(keep.sum()))

    def voltage(node):
        if node == "0":
            return zero
        if node not in vectors:
            raise NetlistError(f"node {node} is not in the rawfile")
        return vectors[node][keep]

    result = (0.0, "", "")
    for name, (drain, gate, source), _ in found:
        vd, vg, vs = voltage(drain), voltage(gate), voltage(source)
        for label, value in (("vgs", vg - vs), ("vgd", vg - vd), ("vds", vd - vs)):
            peak = float(np.max(np.abs(value)))
            if peak > result[0]:
                result = (peak, name, label)
    return result


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", help="the run folder: run.sp, cells.spice and the rawfile")
    parser.add_argument("--raw", default="nodes.raw")
    parser.add_argument("--start", type=float, default=0.0, help="ignore times before this (s)")
    args = parser.parse_args(argv)
    folder = Path(args.run)
    try:
        text = (folder / "cells.spice").read_text() + "\n" + (folder / "run.sp").read_text()
        subcircuits, top = parse(text)
        found = devices(subcircuits, top)
        if not found:
            raise NetlistError("no MOS device in the netlist")
        vectors = read_raw(folder / args.raw)
        own = [device for device in found if not device[2]]
        cells = [device for device in found if device[2]]
        if not own:
            raise NetlistError("no MOS device outside the kit cells")
        peak, name, label = worst(own, vectors, args.start)
        cell_peak, cell_name, cell_label = worst(cells, vectors, args.start) if cells else (0.0, "", "")
    except (OSError, NetlistError) as error:
        print(f"stress: {error}", file=sys.stderr)
        return 1
    print(f"stress: {len(own)} devices; worst {label} of {name}", file=sys.stderr)
    print(f"stress: {len(cells)} kit-cell devices; worst {cell_label} of {cell_name}", file=sys.stderr)
    print(f"device_voltage_v = {peak:.4f}")
    print(f"cell_device_voltage_v = {cell_peak:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

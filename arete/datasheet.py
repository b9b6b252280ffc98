# ------------------------------------------------------------------------------
# datasheet.py    Datasheet and model tables from signoff runs
# ------------------------------------------------------------------------------
"""Writes doc/datasheet.rst from its template, the spec/values.csv of a whole
signoff run of each configuration, the figures that each bench printed in that
run, and signoff/pending; and, from a `make model` run, the model's parameters
of every corner and the spectrum of the corner with the lowest SNDR."""

import argparse
import re
import sys
import tomllib
from pathlib import Path

from arete import spectrum
from arete.model_bench import printed_figures
from arete.model_fit import NAMES as PARAMETERS, FitError, read_params
from arete.tables import TableError, format_table, read_values

CORNERS = ("tt", "ss_cold", "ff_hot")
GENERATOR = "arete/datasheet.py"
PLACEHOLDER = re.compile(r"\{\{([^{}]+)\}\}")
MODEL_CYCLES = 307
MODEL_SAMPLES = 1024

UNITS = {
    "vref": ("V", 1), "swing": ("V", 1), "jitter": ("ps", 1e12),
    "s1_tau_rc": ("ps", 1e12), "s1_tau_m": ("ps", 1e12), "s1_tau_s": ("ps", 1e12),
    "s1_tau1": ("ps/V", 1e12), "s1_tau2": ("ps/V^2", 1e12),
    "s1_gain": ("", 1), "s1_dac": ("", 1), "s1_offset": ("mV", 1e3), "s1_slew": ("V/us", 1e-6),
    "s1_tau": ("ns", 1e9), "s1_noise": ("uV rms", 1e6), "s1_th_h": ("V", 1), "s1_th_l": ("V", 1),
    "s2_gain": ("", 1), "s2_dac": ("", 1), "s2_offset": ("mV", 1e3), "s2_slew": ("V/us", 1e-6),
    "s2_tau": ("ns", 1e9), "s2_noise": ("uV rms", 1e6), "s2_th_h": ("V", 1), "s2_th_l": ("V", 1),
}


class SheetError(ValueError):
    pass


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

def bench_figures(run, bench, corner):
    """Every `name = number` line that one bench printed at one corner, in
    its deck's or command's log and in the log of its post script."""
    folder = Path(run) / "spec" / bench / corner
    logs = [folder / name for name in ("run.log", "command.log", "post.log") if (folder / name).exists()]
    if not logs:
        raise SheetError(f"{folder}: no run.log or command.log")
    return printed_figures("\n".join(log.read_text() for log in logs))


def limits(paths):
    """Rows of the configurations in file order: name, about, min, max, unit,
    corners and whether the row is a stretch row."""
    rows = []
    for path in paths:
        with open(path, "rb") as handle:
            document = tomllib.load(handle)
        for spec in document.get("spec", []):
            rows.append(spec)
    return rows


def pending(path):
    entries = []
    for line in Path(path).read_text().splitlines():
        if line.strip():
            key, _, reason = line.partition(" ")
            entries.append((key, reason.strip()))
    return entries


# ------------------------------------------------------------------------------
# Tables
# ------------------------------------------------------------------------------

def source(run, bench):
    """What a bench's figures come from: the model, the logic's own runs, or
    transistors with the sampler extracted or as its schematic, read from the
    cells that the run simulated."""
    if bench == "model":
        return "model"
    if bench in ("logic", "flow"):
        return "logic"
    cells = sorted((Path(run) / "spec" / bench).glob("*/cells.spice"))
    if not cells:
        raise SheetError(f"{run}: no cells.spice of bench {bench}")
    text = cells[0].read_text()
    if "* sampler, extracted by Magic" in text:
        return "extracted sampler"
    return "schematic"


def characteristics(rows, values, open_keys, run, run_name):
    """Every row with its limit, least, typical (tt) and greatest value over
    the corners and samples, and where the figure comes from."""
    found = {}
    for row, where, value, unit, netlist in values:
        found.setdefault(row, []).append((where, value, unit, netlist))
    header = ["row", "limit", "least", "typical", "greatest", "unit", "from", "state"]
    body = []
    for spec in rows:
        name = spec["name"]
        limit = " and ".join(text for text in (f"at least {spec['min']:g}" if "min" in spec else "",
                                               f"at most {spec['max']:g}" if "max" in spec else "") if text)
        entries = found.get(name, [])
        unit = spec.get("unit", "")
        if not entries:
            state = "pending" if any(name in key for key in open_keys) else "not run"
            body.append([name, limit, "", "", "", unit, "", state])
            continue
        numbers = [value for _, value, _, _ in entries]
        # the worst tt value, which over mismatch samples is the row's figure at tt
        typical = sorted(value for where, value, _, _ in entries if where.split()[0] == "tt")
        if "max" in spec:
            typical.reverse()
        origin = source(run, spec["figure"].split(".")[0])
        lowest, highest = min(numbers), max(numbers)
        met = all((("min" not in spec) or value >= spec["min"]) and (("max" not in spec) or value <= spec["max"])
                  for value in numbers)
        state = "stretch, " if spec.get("stretch") else ""
        state += "met" if met else ("pending" if any(name in key for key in open_keys) else "missed")
        body.append([name, limit, f"{lowest:.4g}", f"{typical[0]:.4g}" if typical else "",
                     f"{highest:.4g}", unit, origin, state])
    return format_table(header, body, f"Rows of the specification and of the project, {run_name}",
                        "the run's values.csv", GENERATOR)


def pending_table(entries):
    """The open items as a list table, whose long reasons wrap."""
    lines = [f".. Generated by {GENERATOR} from signoff/pending; rerun it to renew the table.", "",
             "Open items of signoff/pending.", "", ".. list-table::", "   :header-rows: 1",
             "   :widths: 25 75", "", "   * - open item", "     - reason"]
    for key, reason in entries:
        lines += [f"   * - {key}", f"     - {reason}"]
    return "\n".join(lines + [""])


def model_table(params):
    header = ["parameter", "unit"] + list(params)
    body = []
    for name in PARAMETERS:
        unit, scale = UNITS[name]
        body.append([name, unit] + [f"{params[corner][name] * scale:.5g}" for corner in params])
    return format_table(header, body, "Model parameters fitted at each corner",
                        "the params.txt of each corner's model run", GENERATOR)


# ------------------------------------------------------------------------------
# Commands
# ------------------------------------------------------------------------------

def write_model(run, out):
    """Model parameter table and the spectrum of the lowest-SNDR corner."""
    params, sndr = {}, {}
    for corner in CORNERS:
        folder = Path(run) / "spec" / "model" / corner
        params[corner] = read_params(folder / "params.txt")
        sndr[corner] = bench_figures(run, "model", corner)["sndr_db"]
    worst = min(sndr, key=sndr.get)
    (Path(out) / "model_parameters.rst").write_text(model_table(params))
    codes = spectrum.read_codes(Path(run) / "spec" / "model" / worst / "codes.txt")
    sndr_db, sfdr_db, power = spectrum.measure(codes, MODEL_CYCLES, MODEL_SAMPLES)
    spectrum.plot(Path(out) / "model_spectrum.png", power, sndr_db, sfdr_db, label=f"model, {worst}: ")
    print(f"model parameters of {', '.join(params)}; spectrum of {worst} ({sndr_db:.2f} dB)")


BANNER = """.. ------------------------------------------------------------------------------
.. datasheet.rst    arete-sampler datasheet
.. ------------------------------------------------------------------------------
.. Generated by make datasheet (arete/datasheet.py) from doc/datasheet_template.rst
.. and the signoff runs named in section 3. Edit the template, not this file.
"""


def fill(template, runs, tables, run_name):
    """Replaces {{run}} by the run's name, {{table:NAME}} by a generated table
    and {{bench.figure@corner}} or {{bench.figure@corner|format}} by a figure
    that the bench printed, from the frontend run (or `sampler:` first)."""

    def replace(match):
        text = match.group(1).strip()
        if text == "run":
            return run_name
        if text.startswith("table:"):
            name = text.split(":", 1)[1]
            if name not in tables:
                raise SheetError(f"no table named {name}")
            return tables[name]
        spec, _, style = text.partition("|")
        config, _, spec = spec.rpartition(":")
        where, _, corner = spec.partition("@")
        bench, _, figure = where.partition(".")
        run = runs[config or "frontend"]
        figures = bench_figures(run, bench, corner or "tt")
        if figure not in figures:
            raise SheetError(f"{bench} at {corner} printed no {figure}")
        value = figures[figure]
        return format(value, style or ".3g")

    return PLACEHOLDER.sub(replace, template)


def write_sheet(args):
    runs = {"frontend": args.run, "sampler": args.sampler_run}
    entries = pending(args.pending)
    open_keys = [key for key, _ in entries]
    tables = {"pending": pending_table(entries)}
    for name, paths in (("frontend", args.limits), ("sampler", args.sampler_limits)):
        values = read_values(Path(runs[name]) / "spec" / "values.csv")
        tables[name] = characteristics(limits(paths), values, open_keys, runs[name],
                                       f"signoff/{name}.toml, {args.run_name}")
    template = Path(args.template).read_text().split("\n", 3)[3]
    text = BANNER + fill(template, runs, tables, args.run_name)
    Path(args.out).write_text(text)
    print(f"wrote {args.out}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    commands = parser.add_subparsers(dest="command", required=True)
    model = commands.add_parser("model", help="model parameters and spectrum from a `make model` run")
    model.add_argument("run", help="out folder of signoff sim (holds spec/model/CORNER)")
    model.add_argument("--out", default="doc")
    sheet = commands.add_parser("sheet", help="the datasheet from whole signoff runs")
    sheet.add_argument("--run", required=True, help="folder of the frontend run (holds spec/)")
    sheet.add_argument("--sampler-run", required=True, help="folder of the sampler run (holds spec/)")
    sheet.add_argument("--run-name", required=True, help="words that name the run in the tables")
    sheet.add_argument("--limits", nargs="+", default=["signoff/frontend.limits.toml", "signoff/frontend.toml"])
    sheet.add_argument("--sampler-limits", nargs="+", default=["signoff/sampler.limits.toml", "signoff/sampler.toml"])
    sheet.add_argument("--pending", default="signoff/pending")
    sheet.add_argument("--template", default="doc/datasheet_template.rst")
    sheet.add_argument("--out", default="doc/datasheet.rst")
    args = parser.parse_args(argv)
    try:
        if args.command == "model":
            write_model(args.run, args.out)
        else:
            write_sheet(args)
    except (SheetError, TableError, FitError, spectrum.SpectrumError, OSError, KeyError) as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

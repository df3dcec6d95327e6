#!/usr/bin/env python3
"""Writes the table of results in README.md, or with --crossings the one in doc/crossings.md, from a run's spec/values.csv."""
import csv
import sys
import tomllib
from datetime import datetime, timezone
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CONFIG = ROOT / "signoff" / "caelum_lna.toml"
RUN = ROOT / "build" / "signoff" / "caelum_lna"
README = ROOT / "README.md"
CROSSINGS = (ROOT / "crossings" / "caelum_lna.toml", ROOT / "build" / "signoff" / "caelum_lna_crossings",
             ROOT / "doc" / "crossings.md")
BEGIN = "<!-- results: written by tools/results_table.py, do not edit by hand -->"
END = "<!-- end of results -->"


class TableError(Exception):
    pass


def tables(config_path):
    """The files that a configuration includes, each before the file that includes it, then the configuration."""
    config = tomllib.loads(config_path.read_text())
    found = []
    includes = config.get("include", [])
    for include in [includes] if isinstance(includes, str) else includes:
        found += tables(ROOT / include)
    return found + [config]


def configuration(config_path):
    """The configuration merged with the files it includes, later keys over earlier ones."""
    merged = {}
    for table in tables(config_path):
        merged.update(table)
    return merged


# noise_fit simulates circuit/input_device.spice and the bypass two-tone bench circuit/lna_core.spice
# whatever the configuration holds, and the model bench's figures are the real-number model's
SCHEMATIC_BENCHES = {"noise_fit", "bypass"}
MODEL_BENCHES = {"model"}


def source(row, netlist, config):
    """What a figure was simulated on, in the project's words.

    signoff calls the netlists that a configuration names 'configured'. Here that is the
    extraction wherever every cell of the configuration has a layout and parasitics.
    """
    bench = row["figure"].split(".")[0]
    if bench in MODEL_BENCHES:
        return "model"
    if bench in SCHEMATIC_BENCHES:
        return "schematic"
    if netlist != "configured":
        return netlist
    library = config.get("library", {})
    cells = {cell["name"]: cell for cell in config.get("cell", [])}
    if not library.get("cells"):
        raise TableError("the configuration lists no cells")
    for name in library["cells"]:
        settings = {**library, **cells.get(name, {})}
        if not settings.get("layout") or not settings.get("parasitics"):
            return "configured"
    return "extracted"


def rows(config_path):
    """Every [[spec]] row of the configuration and the files it includes, in order."""
    return [row for table in tables(config_path) for row in table.get("spec", [])]


def margin(row, value):
    """Distance from the nearer bound, negative when the value misses it."""
    margins = []
    if "min" in row:
        margins.append(value - row["min"])
    if "max" in row:
        margins.append(row["max"] - value)
    if not margins:
        raise TableError(f"row {row['name']} has no bound")
    return min(margins)


def worst(row, values):
    """The (value, place) of a row's values that lies nearest its bounds, or past them."""
    if not values:
        raise TableError(f"row {row['name']} has no value")
    return min(values, key=lambda item: margin(row, item[0]))


def read_values(path):
    if not path.is_file():
        raise TableError(f"{path} not found; run the sign-off first")
    values = {}
    with path.open(newline="") as stream:
        for record in csv.DictReader(stream):
            try:
                value = float(record["value"])
            except (KeyError, TypeError, ValueError):
                raise TableError(f"{path}: unreadable line {record}") from None
            values.setdefault(record["row"], []).append((value, record["where"], record["netlist"]))
    return values


def limit_text(row):
    unit = f" {row['unit']}" if row.get("unit") else ""
    parts = []
    if "min" in row:
        parts.append(f">= {row['min']:g}{unit}")
    if "max" in row:
        parts.append(f"<= {row['max']:g}{unit}")
    return ", ".join(parts)


def run_name(config_path, values_path):
    """The run as the tables name it, from the time that values.csv was written."""
    if not values_path.is_file():
        raise TableError(f"{values_path} not found; run the sign-off first")
    stamp = datetime.fromtimestamp(values_path.stat().st_mtime, timezone.utc)
    return f"`signoff run` {stamp:%Y-%m-%d %H:%M} UTC of {config_path.relative_to(ROOT)}"


def row_cells(row, found, config, missing="not measured, pending"):
    """Worst, margin, where, source and status of a row, from its (value, where, netlist) records."""
    if not found:
        return ["", "", "", "", missing]
    value, where = worst(row, [(value, where) for value, where, _ in found])
    sources = sorted({source(row, netlist, config) for _, _, netlist in found})
    status = "met" if margin(row, value) >= 0 else "unmet"
    return [f"{value:.4g}", f"{margin(row, value):.3g}", where, ", ".join(sources), status]


def table_line(cells):
    return "|" + "|".join(f" {cell} " if cell else " " for cell in cells) + "|"


def table(config_path, values_path, missing="not measured, pending"):
    values = read_values(values_path)
    config = configuration(config_path)
    lines = [
        f"Figures from the {run_name(config_path, values_path)}.",
        "",
        "| Row | Limit | Worst | Margin | Where | Source | Status |",
        "|---|---|---|---|---|---|---|",
    ]
    for row in rows(config_path):
        name = row["name"] + (" (stretch)" if row.get("stretch") else "")
        cells = [name, limit_text(row), *row_cells(row, values.get(row["name"], []), config, missing)]
        lines.append(table_line(cells))
    return "\n".join(lines)


def write_table(document, config_path, run, missing):
    text = document.read_text()
    if BEGIN not in text or END not in text:
        raise TableError(f"{document} has no results markers")
    head, rest = text.split(BEGIN, 1)
    _, tail = rest.split(END, 1)
    document.write_text(f"{head}{BEGIN}\n{table(config_path, run / 'spec' / 'values.csv', missing)}\n{END}{tail}")


def main(arguments):
    if arguments[:1] == ["--crossings"]:
        config_path, run, document = CROSSINGS
        arguments, missing = arguments[1:], "not run at these corners"
    else:
        config_path, run, document, missing = CONFIG, RUN, README, "not measured, pending"
    write_table(document, config_path, Path(arguments[0]) if arguments else run, missing)


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except TableError as error:
        print(f"results_table: {error}", file=sys.stderr)
        sys.exit(1)

#!/usr/bin/env python3
"""Writes doc/datasheet.md and its plots from one sign-off run of signoff/caelum_lna.toml."""
import hashlib
import io
import json
import math
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path[:0] = [str(ROOT / "tools"), str(ROOT / "benches")]
import inductor_area  # noqa: E402
import results_table as results  # noqa: E402
import rf_post  # noqa: E402
from measure import BenchError, read_columns, value_at, worst_in_band  # noqa: E402
from spice_run import SpiceError, printed  # noqa: E402

CONFIG = results.CONFIG
DOC = ROOT / "doc"
DATASHEET = DOC / "datasheet.md"
CORE_PLOT = DOC / "lna_core.png"
GDS = ROOT / "build" / "layout" / "lna_core.gds"
CORE = "lna_core"

MODEL_FIGURES = ["s21_extracted_db", "s21_db", "s21_error_db", "nf_extracted_db", "nf_db",
                 "iip3_schematic_dbm", "iip3_dbm", "slope_im3"]
MODEL_PARAMETERS = "caelum_lna.params"
PARAMETER_FOLDER = ROOT / "model" / "params"
NOISE_POINTS = 31
NOISE_SPAN = (5e9, 6.5e9)
SIDEBAND_TERMS = ("tank", "vb2", "base")
# figures in values.csv and the logs carry five or six digits
AGREEMENT = 2e-4

PLOT_INCHES = (6.4, 4.0)
PLOT_DPI = 100
COLOURS = ("tab:blue", "tab:orange", "tab:green", "tab:red", "tab:purple", "tab:brown")

SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
NUMBER = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkg])?[a-z]*", re.IGNORECASE)


class DatasheetError(Exception):
    pass


# RUN

@dataclass
class Run:
    folder: Path
    name: str  # the run as results_table names it
    values: dict
    rows: list
    own_rows: set
    config: dict
    report: dict


def read_report(path, name):
    if not path.is_file():
        raise DatasheetError(f"{path} not found, so the run is not whole")
    try:
        report = json.loads(path.read_text())
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise DatasheetError(f"{path} is not readable JSON ({error})") from None
    if not isinstance(report, dict) or not all(isinstance(report.get(key), dict) for key in ("figures", "inputs", "checks")):
        raise DatasheetError(f"{path} has no figures, inputs and checks")
    if report.get("name") != name:
        raise DatasheetError(f"{path} is a run of {report.get('name')!r}, not of {name}")
    if "spec" in report.get("not_run", []) or "spec" not in report["checks"]:
        raise DatasheetError(f"{path} is of a run that left out the spec rows")
    return report


def check_against_report(rows, values, report):
    """Each measured row's worst figure must be the one the report records, and only those rows are measured."""
    names = {row["name"] for row in rows}
    strangers = sorted(set(values) - names)
    if strangers:
        raise DatasheetError(f"values.csv holds rows that the configuration does not: {', '.join(strangers)}")
    for row in rows:
        recorded = report["figures"].get(f"spec.{row['name']}")
        found = values.get(row["name"])
        if recorded is not None and (isinstance(recorded, bool) or not isinstance(recorded, (int, float))):
            raise DatasheetError(f"report.json records {row['name']} as {recorded!r}, not a number")
        if found and recorded is None:
            raise DatasheetError(f"values.csv has {row['name']} but report.json records no figure for it")
        if recorded is not None and not found:
            raise DatasheetError(f"report.json records {row['name']} but values.csv has no value for it")
        if found:
            worst, _ = results.worst(row, [(value, where) for value, where, _ in found])
            if not close(worst, recorded):
                raise DatasheetError(f"{row['name']}: values.csv gives {worst:g} at worst, report.json {recorded:g}")


def open_run(folder, config_path=CONFIG):
    folder = Path(folder)
    if not folder.is_dir():
        raise DatasheetError(f"{folder} is not a run folder")
    values_path = folder / "spec" / "values.csv"
    values = results.read_values(values_path)
    tables = results.tables(config_path)
    rows = results.rows(config_path)
    own = {row["name"] for row in tables[-1].get("spec", [])}
    config = results.configuration(config_path)
    report = read_report(folder / "report.json", config.get("name", config_path.stem))
    check_against_report(rows, values, report)
    return Run(folder, results.run_name(config_path, values_path), values, rows, own, config, report)


def close(first, second):
    return abs(first - second) <= AGREEMENT * max(1.0, abs(first), abs(second))


def row_named(run, name):
    for row in run.rows:
        if row["name"] == name:
            return row
    raise DatasheetError(f"the configuration has no row {name}")


def row_source(run, name):
    row = row_named(run, name)
    found = run.values.get(name)
    if not found:
        raise DatasheetError(f"the run did not measure {name}")
    return ", ".join(sorted({results.source(row, netlist, run.config) for _, _, netlist in found}))


def worst_of(run, name):
    """(value, where) of a row that a section needs, which the run must have measured."""
    found = run.values.get(name)
    if not found:
        raise DatasheetError(f"the run did not measure {name}, which the datasheet needs")
    return results.worst(row_named(run, name), [(value, where) for value, where, _ in found])


def value_where(run, name, where):
    matches = [value for value, place, _ in run.values.get(name, []) if place == where]
    if len(matches) != 1:
        raise DatasheetError(f"values.csv has {len(matches)} values of {name} at {where}, not one")
    return matches[0]


def agree(run, name, where, value, what):
    """A figure read again from a bench's files must be the one the run recorded, or the folder is another run's."""
    recorded = value_where(run, name, where)
    if not close(value, recorded):
        raise DatasheetError(f"{what} gives {name} = {value:g} at {where}, but values.csv has {recorded:g}")


# CORNERS

def corner_names(config):
    names = [corner["name"] for corner in config.get("corner", [])]
    if not names:
        raise DatasheetError("the configuration has no corners")
    return names


def corner_parameter(config, key):
    found = {corner.get("params", {}).get(key) for corner in config["corner"]}
    if len(found) != 1 or None in found:
        raise DatasheetError(f"the corners do not share one value of {key}")
    return found.pop()


def swept(rows, key):
    """Every value that a row's 'at' sets for key."""
    found = set()
    for row in rows:
        value = row.get("at", {}).get(key)
        if value is not None:
            found.update(value if isinstance(value, list) else [value])
    return found


def span(config, rows, key):
    values = {corner[key] for corner in config["corner"]} | swept(rows, key)
    return min(values), max(values)


def ground_returns(run):
    base = corner_parameter(run.config, "lgnd")
    return [base] + sorted(swept(run.rows, "lgnd") - {base})


def bench_folder(run, bench, corner, lgnd=None, base=None):
    name = corner if lgnd is None or lgnd == base else f"{corner}_lgnd_{lgnd:g}"
    folder = run.folder / "spec" / bench / name
    if not folder.is_dir():
        raise DatasheetError(f"{folder} is missing, so the run has no {bench} bench at {name}")
    return folder


def where_text(corner, lgnd=None, base=None):
    return corner if lgnd is None or lgnd == base else f"{corner} lgnd={lgnd:g}"


# BENCH FILES

def read_network(folder):
    try:
        return rf_post.read_network(folder / "rf.s2p")
    except BenchError as error:
        raise DatasheetError(str(error)) from None


def noise_curve(folder):
    """Frequencies and IEEE noise figure in dB from the rf bench's noise sweep."""
    try:
        columns = read_columns(folder / "rf_noise.txt", ["frequency", "inoise_spectrum"], rows=NOISE_POINTS)
        frequency = columns["frequency"]
        if len(frequency) != NOISE_POINTS or not (close(frequency[0], NOISE_SPAN[0]) and close(frequency[-1], NOISE_SPAN[1])):
            raise DatasheetError(f"{folder / 'rf_noise.txt'} is not {NOISE_POINTS} points from "
                                 f"{NOISE_SPAN[0] / 1e9:g} to {NOISE_SPAN[1] / 1e9:g} GHz")
        return frequency, np.array([rf_post.noise_figure_db(value) for value in columns["inoise_spectrum"]])
    except BenchError as error:
        raise DatasheetError(str(error)) from None


def worst_s11(network):
    return worst_in_band(network.f, network.s_db[:, 0, 0], *rf_post.BAND, worst=max)[0]


def least_k(network, low, high):
    return worst_in_band(network.f, network.stability, low, high, worst=min)[0]


def logged_figures(path, names, bench):
    """Finite figures that a command bench printed in its log, each exactly once."""
    if not path.is_file():
        raise DatasheetError(f"{path} is missing, so the {bench} bench left no log")
    try:
        found = printed(path.read_text(errors="replace"), names)
    except SpiceError as error:
        raise DatasheetError(f"{path}: {error}") from None
    if not all(math.isfinite(value) for value in found.values()):
        raise DatasheetError(f"{path} prints a figure that is not finite")
    return found


def sideband_terms(path):
    """The ripple bench's three terms alone and their phasor sum, in dBc."""
    names = [f"{term}_dbc" for term in SIDEBAND_TERMS] + ["sideband_dbc"]
    return {name.removesuffix("_dbc"): value for name, value in logged_figures(path, names, "ripple").items()}


def model_figures(run, corners):
    """The model bench's figures and parameter file at each corner, or None where the run has no model rows."""
    if not run.values.get("model_s21"):
        return None
    found = {}
    for corner in corners:
        folder = bench_folder(run, "model", corner)
        log = folder / "command.log"
        figures = logged_figures(log, MODEL_FIGURES, "model")
        agree(run, "model_s21", corner, figures["s21_error_db"], log)
        parameters = folder / MODEL_PARAMETERS
        if not parameters.is_file():
            raise DatasheetError(f"{parameters} is missing, so the model bench wrote no parameter file")
        found[corner] = (figures, parameters.read_text())
    return found


def spice_number(text):
    match = NUMBER.fullmatch(text.strip())
    if not match:
        raise DatasheetError(f"{text!r} is not a number")
    return float(match[1]) * SUFFIXES.get((match[2] or "").lower(), 1.0)


def deck_parameter(path, name):
    """A plain .param of a deck copy, given exactly once."""
    if not path.is_file():
        raise DatasheetError(f"{path} is missing")
    pattern = re.compile(rf"^\.param\s+{re.escape(name)}\s*=\s*(\S+)\s*$", re.IGNORECASE | re.MULTILINE)
    found = pattern.findall(path.read_text(errors="replace"))
    if len(found) != 1:
        raise DatasheetError(f"{path} sets .param {name} {len(found)} times, not once")
    return spice_number(found[0])


def vce_parameter(run, name):
    """A .param of the vce bench, which must be the same in every one of its run folders."""
    folders = sorted(path for path in (run.folder / "spec" / "vce").glob("*") if path.is_dir())
    if not folders:
        raise DatasheetError(f"{run.folder / 'spec' / 'vce'} holds no runs")
    found = {deck_parameter(folder / "run.sp", name) for folder in folders}
    if len(found) != 1:
        raise DatasheetError(f"the vce runs set {name} to different values")
    return found.pop()


# CORE AREA

def sha256(path):
    return hashlib.sha256(path.read_bytes()).hexdigest()


def core_area(report, gds=GDS):
    """(width, height, area in um and um2, where it came from) of the drawn core."""
    recorded = report["figures"].get(f"{CORE}.area_um2")
    key = str(gds.relative_to(ROOT)) if gds.is_relative_to(ROOT) else str(gds)
    if recorded is not None:
        return None, None, float(recorded), f"{CORE}.area_um2 in the run's report"
    if not gds.is_file():
        raise DatasheetError(f"{gds} is missing, and the run's report gives no area of {CORE}")
    if report["inputs"].get(key) is None:
        raise DatasheetError(f"the run's report lists no input {key}, so the run did not use a drawn {CORE}")
    if sha256(gds) != report["inputs"][key]:
        raise DatasheetError(f"{key} is not the layout that the run used (its SHA-256 differs); "
                             f"run the sign-off again or rebuild the run's layout")
    import klayout.db as db
    layout = db.Layout()
    try:
        layout.read(str(gds))
    except RuntimeError as error:
        raise DatasheetError(f"{key} is not a readable layout ({error})") from None
    cell = layout.cell(CORE)
    if cell is None:
        raise DatasheetError(f"{key} has no cell {CORE}")
    box = cell.dbbox()
    return box.width(), box.height(), box.width() * box.height(), f"the bounding box of {CORE} in {key}, read with KLayout"


# COLLECTION

def collect_run(folder, config_path=CONFIG):
    """Every figure and curve that the datasheet takes from the run, each checked against values.csv."""
    run = open_run(folder, config_path)
    corners = corner_names(run.config)
    lgnds = ground_returns(run)
    base = lgnds[0]
    if not swept(run.rows, "lgnd"):
        raise DatasheetError("no row runs the rf bench with a ground return")

    networks, noise, ground, sidebands = {}, {}, {}, {}
    for corner in corners:
        folder_rf = bench_folder(run, "rf", corner)
        network = read_network(folder_rf)
        agree(run, "s21", corner, value_at(network.f, network.s_db[:, 1, 0], rf_post.CARRIER), folder_rf / "rf.s2p")
        agree(run, "k", corner, least_k(network, *rf_post.SPAN), folder_rf / "rf.s2p")
        networks[corner] = network

        frequency, figure = noise_curve(folder_rf)
        agree(run, "nf", corner, value_at(frequency, figure, rf_post.CARRIER), folder_rf / "rf_noise.txt")
        noise[corner] = (frequency, figure)

        ground[corner] = []
        for lgnd in lgnds:
            path = bench_folder(run, "rf", corner, lgnd, base)
            returned = network if lgnd == base else read_network(path)
            s11 = worst_s11(returned)
            if lgnd == base:
                agree(run, "s11", corner, s11, path / "rf.s2p")
            else:
                agree(run, "k_ground", where_text(corner, lgnd, base), least_k(returned, *rf_post.SPAN), path / "rf.s2p")
            ground[corner].append(s11)

        log = bench_folder(run, "ripple", corner) / "command.log"
        sidebands[corner] = sideband_terms(log)
        agree(run, "ripple_sideband", corner, sidebands[corner]["sideband"], log)

    vdd = span(run.config, run.rows, "vdd")
    temp = span(run.config, run.rows, "temp")
    return {
        "model": model_figures(run, corners),
        "run": run,
        "corners": corners,
        "lgnds": lgnds,
        "networks": networks,
        "noise": noise,
        "ground": ground,
        "sidebands": sidebands,
        "vdd": vdd,
        "temp": temp,
        "iref": corner_parameter(run.config, "iref"),
        "viref": worst_of(run, "viref"),
        "wake": worst_of(run, "wake"),
        "tone_gain_dbm": vce_parameter(run, "tone_gain_dbm"),
        "tone_off_dbm": vce_parameter(run, "tone_off_dbm"),
        "ramp": vce_parameter(run, "t_ramp"),
        "iref_lead": vce_parameter(run, "iref_lead"),
        "iref_lag": vce_parameter(run, "iref_lag"),
    }


def collect(folder, config_path=CONFIG, gds=GDS):
    """Everything the datasheet shows, read and checked before anything is written."""
    data = collect_run(folder, config_path)
    data["area"] = core_area(data["run"].report, gds)
    data["inductors"] = inductor_area.estimate()
    return data


# PLOTS

def figure_with_footer(text):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    plt.rcParams.update({"font.size": 8})
    figure, axes = plt.subplots(figsize=PLOT_INCHES, dpi=PLOT_DPI)
    figure.text(0.01, 0.01, text, fontsize=6, color="0.4")
    return figure, axes


def png(figure):
    import matplotlib.pyplot as plt
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    buffer = io.BytesIO()
    figure.savefig(buffer, format="png", dpi=PLOT_DPI, metadata={"Software": None})
    plt.close(figure)
    return buffer.getvalue()


def plot_sparameters(data, footer):
    from matplotlib.lines import Line2D
    figure, axes = figure_with_footer(footer)
    styles = {"S21": ((1, 0), "-"), "S11": ((0, 0), "--"), "S22": ((1, 1), ":"), "S12": ((0, 1), "-.")}
    low, high = rf_post.SPAN
    for colour, corner in zip(COLOURS, data["corners"]):
        network = data["networks"][corner]
        inside = (network.f >= low * (1 - 1e-9)) & (network.f <= high * (1 + 1e-9))
        for (i, j), style in styles.values():
            axes.plot(network.f[inside] / 1e9, network.s_db[inside, i, j], style, color=colour, linewidth=1)
    corners = [Line2D([], [], color=colour, label=corner) for colour, corner in zip(COLOURS, data["corners"])]
    kinds = [Line2D([], [], color="black", linestyle=style, label=name) for name, (_, style) in styles.items()]
    axes.legend(handles=corners + kinds, ncol=2, loc="lower right")
    axes.set_xlim(low / 1e9, high / 1e9)
    axes.set_xlabel("Frequency (GHz)")
    axes.set_ylabel("dB")
    axes.set_title("S-parameters")
    axes.grid(alpha=0.3)
    return png(figure)


def plot_noise(data, footer, limit):
    figure, axes = figure_with_footer(footer)
    for colour, corner in zip(COLOURS, data["corners"]):
        frequency, values = data["noise"][corner]
        axes.plot(frequency / 1e9, values, color=colour, label=corner)
    axes.axhline(limit, color="0.5", linestyle="--", linewidth=1, label=f"limit {limit:g} dB")
    axes.axvspan(rf_post.BAND[0] / 1e9, rf_post.BAND[1] / 1e9, color="0.9")
    axes.set_ylim(0, max(limit, max(values.max() for _, values in data["noise"].values())) + 1)
    axes.set_xlabel("Frequency (GHz)")
    axes.set_ylabel("Noise figure (dB)")
    axes.set_title("Noise figure, 50 ohm source at 290 K")
    axes.legend(loc="upper left", ncol=3)
    axes.grid(alpha=0.3)
    return png(figure)


def plot_stability(data, footer):
    figure, axes = figure_with_footer(footer)
    low, high = rf_post.WIDE_SPAN
    for colour, corner in zip(COLOURS, data["corners"]):
        network = data["networks"][corner]
        inside = (network.f >= low * (1 - 1e-9)) & (network.f <= high * (1 + 1e-9))
        axes.semilogy(network.f[inside] / 1e9, network.stability[inside], color=colour, label=corner)
    axes.axhline(1, color="0.5", linestyle="--", linewidth=1, label="k = 1")
    axes.axvline(rf_post.SPAN[1] / 1e9, color="0.7", linewidth=1)
    axes.set_xlim(0, high / 1e9)
    axes.set_xlabel("Frequency (GHz)")
    axes.set_ylabel("Rollett k")
    axes.set_title(f"Rollett k, {data['lgnds'][0] * 1e9:g} nH ground return")
    axes.legend(loc="upper right")
    axes.grid(alpha=0.3, which="both")
    return png(figure)


def plot_ground(data, footer, limit):
    figure, axes = figure_with_footer(footer)
    lgnds = np.array(data["lgnds"]) * 1e9
    for colour, corner in zip(COLOURS, data["corners"]):
        axes.plot(lgnds, data["ground"][corner], "o-", color=colour, label=corner)
    axes.axhline(limit, color="0.5", linestyle="--", linewidth=1, label=f"limit {limit:g} dB")
    axes.set_xticks(lgnds)
    axes.set_xlabel("Ground return in each of vss, vss_in and vss_rf (nH)")
    axes.set_ylabel("Worst S11, 5.7 to 5.9 GHz (dB)")
    axes.set_title("In-band input match against the ground return")
    axes.legend(loc="upper left", bbox_to_anchor=(1.01, 1))
    axes.grid(alpha=0.3)
    return png(figure)


def plot_sidebands(data, footer, limit):
    figure, axes = figure_with_footer(footer)
    names = list(SIDEBAND_TERMS) + ["sideband"]
    labels = list(SIDEBAND_TERMS) + ["phasor sum, worse side"]
    floor = 10 * math.floor(min(min(terms.values()) for terms in data["sidebands"].values()) / 10) - 10
    width = 0.8 / len(names)
    for index, (name, label) in enumerate(zip(names, labels)):
        heights = [data["sidebands"][corner][name] - floor for corner in data["corners"]]
        positions = np.arange(len(data["corners"])) + (index - (len(names) - 1) / 2) * width
        axes.bar(positions, heights, width, bottom=floor, color=COLOURS[index], label=label)
    axes.axhline(limit, color="0.5", linestyle="--", linewidth=1, label=f"limit {limit:g} dBc")
    axes.set_xticks(np.arange(len(data["corners"])))
    axes.set_xticklabels(data["corners"])
    axes.set_ylim(floor, limit + 12)
    axes.set_ylabel("Sideband (dBc)")
    axes.set_title("Supply sideband, 20 mVpp at 20 MHz on vcc")
    axes.legend(loc="upper right", ncol=3)
    axes.grid(alpha=0.3, axis="y")
    return png(figure)


def plots(data):
    run = data["run"]
    name = run.name.replace("`", "")
    if len(data["corners"]) > len(COLOURS):
        raise DatasheetError(f"the plots have colours for {len(COLOURS)} corners, not {len(data['corners'])}")

    def footer(row):
        return f"{name}, {row_source(run, row)}"

    return {
        "datasheet_sparameters.png": plot_sparameters(data, footer("s21")),
        "datasheet_noise_figure.png": plot_noise(data, footer("nf"), row_named(run, "nf")["max"]),
        "datasheet_stability.png": plot_stability(data, footer("k")),
        "datasheet_ground_return.png": plot_ground(data, footer("k_ground"), row_named(run, "s11")["max"]),
        "datasheet_sidebands.png": plot_sidebands(data, footer("ripple_sideband"), row_named(run, "ripple_sideband")["max"]),
    }


# DOCUMENT

PINS = [
    ("rf_in", "RF input", "50 ohm. Cin blocks DC towards the stack, but the bypass path's S1 has its drain on the "
                          "pin, so the pin must carry no DC from the board"),
    ("rf_out", "RF output", "50 ohm. Cout blocks DC towards the stack, and S2's drain sits on the pin, so the pin "
                            "must carry no DC from the board"),
    ("vcc", "supply", "Shared with a digital baseband and reached through a bond wire"),
    ("vss", "ground", "Substrate and bias ground"),
    ("vss_in", "ground", "Return of the emitter inductor Le alone, so that no supply or tank current flows "
                         "in the input stage's return"),
    ("vss_rf", "ground", "Return of the RF shunts S3, S4 and S6, the supply decoupling and its snubber, the Q2 base "
                         "bypasses and the collector damper, apart from vss. It must not be tied to the substrate "
                         "in the IP."),
    ("iref", "bias input", "Reference current into the pin from the SoC's bias generator"),
    ("pd", "control", "Power-down, active high, CMOS levels from 0 to vcc, always driven. It overrides byp."),
    ("byp", "control", "Bypass, active high, CMOS levels from 0 to vcc, always driven"),
]

MODEL_PORTS = [
    ("pd", "input logic", "Power-down, active high. An unknown level drives NaN on every output."),
    ("a1_re, a1_im", "input real", "Wave incident on rf_in"),
    ("b1_re, b1_im", "output real", "Wave leaving rf_in"),
    ("a2_re, a2_im", "input real", "Wave incident on rf_out from the load"),
    ("b2_re, b2_im", "output real", "Wave leaving rf_out"),
    ("i_vcc", "output real", "Supply current at the vcc pin (A)"),
]


def results_lines(run, rows):
    lines = ["| Row | Figure | Limit | Worst | Margin | Where | Source | Status |",
             "|---|---|---|---|---|---|---|---|"]
    for row in rows:
        name = row["name"] + (" (stretch)" if row.get("stretch") else "")
        about = row.get("about", "").replace("|", "\\|")
        cells = [name, about, results.limit_text(row), *results.row_cells(row, run.values.get(row["name"], []), run.config)]
        lines.append(results.table_line(cells))
    return lines


def unmeasured_reasons(run):
    """Why each row without a value is open, in the report's words where it gives any."""
    items = {item.get("name"): item for item in run.report["checks"]["spec"].get("items", [])}
    notes = run.report["checks"]["spec"].get("notes", [])
    reasons = []
    for row in run.rows:
        if run.values.get(row["name"]):
            continue
        item = items.get(row["name"], {})
        text = item.get("pending") or item.get("text")
        if not text:
            prefix = f"stretch row {row['name']}, not measured: "
            text = next((note[len(prefix):] for note in notes if note.startswith(prefix)), "no reason given")
        reasons.append(f"- {row['name']}: {text}.")
    return reasons


def conditions_lines(data):
    run = data["run"]
    viref, viref_where = data["viref"]
    wake, wake_where = data["wake"]
    lgnds = data["lgnds"]
    return [
        "| Condition | Value | Basis |",
        "|---|---|---|",
        f"| Supply (vcc) | {data['vdd'][0]:g} to {data['vdd'][1]:g} V | the run's corners |",
        f"| Temperature | {data['temp'][0]:g} to {data['temp'][1]:g} C | the run's corners |",
        f"| Reference current (iref) | {data['iref'] * 1e6:g} uA into the pin | the run's corners |",
        f"| iref pin voltage | up to {viref:.3f} V, at {viref_where} | idd bench, {row_source(run, 'viref')} |",
        f"| Wake-up | gain within 0.5 dB of its final value at most {wake:.2f} us after pd falls, at {wake_where} "
        f"| tran bench, {row_source(run, 'wake')} |",
        f"| iref around pd edges | flowing from {data['iref_lead'] * 1e6:g} us before pd falls until "
        f"{data['iref_lag'] * 1e6:g} us after pd rises, or longer | the vce bench's sequence |",
        f"| Largest input in high gain | {data['tone_gain_dbm']:g} dBm at 5.8 GHz from 50 ohm | the vce bench's tone |",
        f"| Largest input in bypass | {data['tone_off_dbm']:g} dBm at 5.8 GHz from 50 ohm | the vce bench's tone |",
        f"| Largest input in power-down | {data['tone_off_dbm']:g} dBm at 5.8 GHz from 50 ohm with pd held high once "
        f"the stack is off, or with pd changing while byp is high. From high gain, pd changes with the input at "
        f"{data['tone_gain_dbm']:g} dBm or less | the vce bench's tones, but for pd edges from high gain with a tone, "
        f"which no bench runs yet (signoff/pending) |",
        f"| Supply ramp | from 0 V over {data['ramp'] * 1e6:g} us or longer, with pd high | the vce bench's ramp |",
        f"| Ground return | {lgnds[0] * 1e9:g} to {max(lgnds) * 1e9:g} nH in each of vss, vss_in and vss_rf "
        f"| the rows with lgnd |",
    ]


def area_lines(data):
    width, height, area, how = data["area"]
    result = data["inductors"]
    spiral, inductors = result.default, result.records
    total = sum(record["width"] * record["height"] for record in inductors)
    depth = inductor_area.skin_depth(inductor_area.TOPMETAL2, inductor_area.CARRIER)
    ratio = inductor_area.ac_resistance(inductor_area.TOPMETAL2, 1.0, 1.0, inductor_area.CARRIER) / inductor_area.TOPMETAL2.sheet
    size = f"{width:.1f} um by {height:.1f} um, " if width is not None else ""
    return [
        f"The drawn core (lna_core) is {size}{area / 1e6:.4f} mm2, from {how}. "
        "It holds both HBT arrays, the mirror, the power-down switch and the decoupling, but no inductor.",
        "",
        f"The three inductors would take about {total * 1e6:.3f} mm2 more as the kit's two-terminal spiral "
        f"(inductor2), {total * 1e12 / area:.1f} times the core. These are estimates, not drawn or simulated parts, "
        "and each box includes the PCell's keep-out.",
        "",
        inductor_area.table(inductors),
        "",
        "The estimate was made as follows (`tools/inductor_area.py`).",
        "",
        "- The kit's PCell draws an octagonal spiral on TopMetal2, with TopMetal1 underpasses past one turn, "
        "30 um leads and a 30 um keep-out on every side, from the width, space, inner diameter and turns. "
        "It computes no inductance itself. Its only figures are the fixed estimates of its default turn "
        f"({result.default_inductance * 1e12:.1f} pH for one {spiral.width * 1e6:g} um turn of {spiral.inner * 1e6:g} um inner diameter).",
        "- L comes from the current-sheet expression of \"Simple accurate expressions for planar spiral "
        "inductances\" with the octagonal coefficients and diameters across the flats. For the PCell's default "
        f"turn it gives {inductor_area.inductance(spiral) * 1e12:.1f} pH.",
        "- R is that of the turns on TopMetal2 and the leads, with the kit's typical thickness and sheet "
        f"resistance (TopMetal2 {inductor_area.TOPMETAL2.thickness * 1e6:g} um and "
        f"{inductor_area.TOPMETAL2.sheet * 1e3:g} mohm, TopMetal1 {inductor_area.TOPMETAL1.thickness * 1e6:g} um "
        f"and {inductor_area.TOPMETAL1.sheet * 1e3:g} mohm). The skin depth is {depth * 1e6:.2f} um at 5.8 GHz, "
        "and the current is taken in an effective thickness delta (1 - exp(-t / delta)) as in \"A physical model "
        f"for planar spiral inductors on silicon\", which raises R on TopMetal2 {ratio:.2f} times over its DC value.",
        "- Crossings, vias, the proximity effect between turns, and substrate and capacitive loss are left out, "
        "so the real Q will be lower than the estimate.",
        f"- The space ({result.space * 1e6:g} um) is the PCell's least, the width runs from its least "
        f"({result.narrowest * 1e6:g} um) to {inductor_area.WIDEST * 1e6:g} um in {inductor_area.WIDTH_STEP * 1e6:g} um "
        f"steps (wider turns would need slits), and one to {max(inductor_area.TURNS)} turns are tried. The inner "
        "diameter is solved for the target L, and of the spirals within 5 % of it with Q of at least "
        f"{inductor_area.TARGET_Q:g} the one with the least bounding box is kept.",
        "- That spiral is drawn by the kit's PCell in KLayout, whose bounding box gives the area, and the drawn "
        "turns' outer diameter is checked against the estimate.",
    ]


def model_lines(data):
    run, model = data["run"], data["model"]
    lines = [
        "The real-number model (model/caelum_lna.sv) is a complex-envelope model around 5.8 GHz for the radio's "
        "top-level simulations in Icarus. Each port carries a wave as a pair of reals in sqrt(W), so that the "
        "square of its magnitude is its power. The model steps every TS (50 ps by default) and reads one "
        "parameter file for its corner.",
        "",
        "| Port | Direction | Description |",
        "|---|---|---|",
        *[f"| {port} | {direction} | {text} |" for port, direction, text in MODEL_PORTS],
        "",
        "S21 is the fitted response s21 (1 + j df/fz) / (1 + j df/fp) at the offset df from 5.8 GHz, fitted from "
        "5.7 to 5.9 GHz to the IP as the rf bench runs it, with its core, bypass path and stack shunts extracted. "
        "S11, S12 and S22 are their values at 5.8 GHz, in each mode, and the noise figure and supply currents come "
        "from the same circuit. A cubic "
        "term set by IIP3 compresses the output and saturates above it, the noise figure is added as seeded "
        "Gaussian noise, and pd selects the power-down S-parameters and supply current. The wake time is not "
        "modelled, and the model has no bypass mode yet.",
        "",
    ]
    if model is None:
        return lines + [f"The {run.name} has no model figures, so no parameter file comes from it."]
    lines += [
        f"The model bench writes the parameter file at each corner and runs the model on it. From the {run.name}:",
        "",
        "| Corner | S21 extracted | S21 model | Error | NF extracted | NF model | IIP3 schematic | IIP3 model | IM3 slope |",
        "|---|---|---|---|---|---|---|---|---|",
    ]
    for corner, (figures, _) in model.items():
        lines.append(
            f"| {corner} | {figures['s21_extracted_db']:.2f} dB | {figures['s21_db']:.2f} dB | "
            f"{figures['s21_error_db']:.3f} dB | {figures['nf_extracted_db']:.2f} dB | {figures['nf_db']:.2f} dB | "
            f"{figures['iip3_schematic_dbm']:.2f} dBm | {figures['iip3_dbm']:.2f} dBm | {figures['slope_im3']:.2f} |")
    return lines + [
        "",
        "The IIP3 is extrapolated from two tones at 5.7 and 5.9 GHz of -40 and -30 dBm each on the schematic. "
        "The model's own NF comes from a seeded run of its noise, so it differs from the extracted figure by the "
        "spread of that run. The files are copied to model/params/CORNER.params from the same run.",
    ]


def parameter_copies(data):
    """model/params/CORNER.params, each the model bench's file with a line that names the run."""
    if data["model"] is None:
        return {}
    head = f"# copied by tools/datasheet.py from the {data['run'].name}; do not edit by hand\n"
    return {f"{corner}.params": head + text for corner, (_, text) in data["model"].items()}


def document(data, run_folder):
    run = data["run"]
    specification = [row for row in run.rows if row["name"] not in run.own_rows]
    own = [row for row in run.rows if row["name"] in run.own_rows]
    pending = unmeasured_reasons(run)
    extracted = row_source(run, "s21")
    folder = run_folder.relative_to(ROOT) if run_folder.is_relative_to(ROOT) else run_folder
    lines = [
        "# caelum-lna datasheet",
        "",
        f"Generated by tools/datasheet.py from the {run.name} in {folder}. Do not edit by hand.",
        "",
        "caelum-lna is a 5.8 GHz low-noise amplifier, hard IP for the receive path of a WLAN radio SoC on IHP "
        "SG13G2. It is a cascode of two npn13G2 arrays with inductive degeneration, whose input device is sized by "
        "the bipolar noise-parameter equations so that the real part of its optimum noise impedance is 50 ohm. "
        "A beta-helper mirror biases it from the SoC's reference current, an sg13_hv switch powers it down, and an "
        "RC-filtered supply and bias keep ripple from a digital baseband on the same rail off the carrier. "
        "A bypass gain step turns the stack off and joins rf_in to rf_out through a T network of NMOS switches. "
        "The drawn core holds the transistors, the bias and the decoupling, and mode_control, the bypass path "
        "and the stack's shunts are drawn cells of their own. Lb, Le and Lc (Q = 10), with Cin and an LC output "
        "match to 50 ohm, lie outside the core.",
        "",
        "## Pins",
        "",
        "| Pin | Kind | Description |",
        "|---|---|---|",
        *[f"| {pin} | {kind} | {text} |" for pin, kind, text in PINS],
        "",
        "Pads and ESD belong to the SoC.",
        "",
        "## Operating conditions",
        "",
        f"The figures are from the {run.name}.",
        "",
        *conditions_lines(data),
        "",
        "## Results",
        "",
        f"Every row at its worst corner, sample, supply, temperature or ground return, from the {run.name}. "
        "The margin is the distance to the nearer limit in the row's unit. Extracted figures are from the "
        "capacitance-only extraction of the drawn core, the bypass path and the stack's shunts, with the lumped "
        "inductors, Cin, Cout and Rq around them and the schematic of mode_control beside them. The schematic rows "
        "check the noise-parameter sizing on the input device alone, and the bypass IIP3 on the schematic.",
        "",
        "### Specification rows",
        "",
        *results_lines(run, specification),
        "",
        "### Own rows",
        "",
        *results_lines(run, own),
        "",
    ]
    if pending:
        lines += ["The run measured no value for these rows, so they stay pending:", "", *pending, ""]
    lines += [
        "## Curves",
        "",
        f"Each curve is in high gain at every locked corner, from the {run.name}, on the {extracted} core.",
        "",
        "![S-parameters from 0.1 to 20 GHz](datasheet_sparameters.png)",
        "",
        "![Noise figure from 5 to 6.5 GHz](datasheet_noise_figure.png)",
        "",
        "The noise figure is the IEEE figure, from the rf bench's .noise sweep with a noiseless 50 ohm port "
        "and the source at 290 K.",
        "",
        "![Rollett k from 0.1 to 40 GHz](datasheet_stability.png)",
        "",
        "The k and abs(Delta) rows judge 0.1 to 20 GHz (the grey line), and the bench prints k up to 40 GHz.",
        "",
        "![Worst in-band S11 against the ground return](datasheet_ground_return.png)",
        "",
        "The ground return is a series inductance in each of vss, vss_in and vss_rf, as in the k_ground and "
        "delta_ground rows.",
        "",
        "![Supply sideband terms](datasheet_sidebands.png)",
        "",
        "Each term is the sideband that the ripple at one net (the tank's supply, vb2 or the Q1 base) would make "
        "alone. The sum adds the three as phasors, takes the worse of the two sidebands and is the "
        "ripple_sideband row's figure.",
        "",
        "## Real-number model",
        "",
        *model_lines(data),
        "",
        "## Area",
        "",
        *area_lines(data),
        "",
        "## Layout",
        "",
        "![The drawn core](lna_core.png)",
        "",
    ]
    return "\n".join(lines)


def main(arguments):
    if len(arguments) != 1:
        raise DatasheetError("usage: tools/datasheet.py RUN_FOLDER")
    run_folder = Path(arguments[0]).resolve()
    if not CORE_PLOT.is_file():
        raise DatasheetError(f"{CORE_PLOT} is missing; make layout-png writes it")
    data = collect(run_folder)
    images = plots(data)
    text = document(data, run_folder)
    copies = parameter_copies(data)
    for name, image in images.items():
        (DOC / name).write_bytes(image)
    DATASHEET.write_text(text)
    if copies:
        PARAMETER_FOLDER.mkdir(exist_ok=True)
        for old in PARAMETER_FOLDER.glob("*.params"):
            old.unlink()
        for name, copy in copies.items():
            (PARAMETER_FOLDER / name).write_text(copy)
    print(f"wrote {DATASHEET.relative_to(ROOT)} and {len(images)} plots from the {data['run'].name}")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except (DatasheetError, results.TableError, inductor_area.EstimateError) as error:
        print(f"datasheet: {error}", file=sys.stderr)
        sys.exit(1)

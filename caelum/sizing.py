import argparse
import json
import math
import sys
from dataclasses import dataclass
from datetime import datetime, timezone
from pathlib import Path

import numpy as np

from caelum import device, netlist, noise, spice

ROOT = Path(__file__).resolve().parents[1]
RUN_FOLDER = ROOT / "build" / "sizing"
DOC = ROOT / "doc" / "noise_sizing.md"
PLOT = ROOT / "doc" / "noise_sizing.png"

TEMP_C = 27.0
VCE = 0.8  # V
FREQ = device.DESIGN_FREQUENCY
Z0 = 50.0  # ohm
IREF = 100e-6  # A
STACK_CAP = 6e-3  # A
PLATEAU_DB = 0.05
RSOPT_TARGET = 50.0  # ohm
LARGEST_CELL = 10  # emitters of the largest npn13G2
SWEEP = np.geomspace(5e-6, 0.5e-3, 41)  # A per emitter
RE_DENSITIES = np.geomspace(50e-6, 500e-6, 5)  # A per emitter, for the Section III rE reading
SERIES_DENSITY = 50e-6  # A per emitter, where the resistances of one emitter are listed
REFERENCE_COUNTS = range(2, int(round(IREF / SWEEP[0])) + 1)


class SizingStop(Exception):
    pass


@dataclass
class Emitter:
    """One emitter (npn13G2 Nx=1) at one density."""
    density: float
    point: device.BiasPoint
    parameters: noise.NoiseParameters

    @property
    def fmin_db(self):
        return self.parameters.fmin_db

    @property
    def rsopt(self):
        return self.parameters.zsop.real

    @property
    def ngspice_db(self):
        return self.point.nfmin_ieee_db(TEMP_C)


@dataclass
class Array:
    """The Q1 array at one density."""
    emitters: int
    density: float
    point: device.BiasPoint
    parameters: noise.NoiseParameters

    @property
    def current(self):
        return self.emitters * self.density

    @property
    def rsopt(self):
        return self.parameters.zsop.real


def models():
    return spice.model_lines("tt", "typ", "typ", "typ", TEMP_C)


def cells(emitters):
    """Nx of each instance: cells of ten and one smaller cell for the remainder."""
    full, remainder = divmod(emitters, LARGEST_CELL)
    return [LARGEST_CELL] * full + ([remainder] if remainder else [])


def array_lines(emitters):
    return [f"xq{index + 1} coll base 0 0 npn13G2 Nx={nx}"
            for index, nx in enumerate(cells(emitters))]


# STEP 1: ONE EMITTER

def sweep_emitter(folder):
    candidates = [IREF / k for k in REFERENCE_COUNTS]
    densities = np.unique(np.concatenate([SWEEP, candidates, RE_DENSITIES]))
    points = device.characterise(folder, "emitter", models(),
                                 ["xdut coll base 0 0 npn13G2 Nx=1"], densities, VCE, FREQ)
    upper = [point for density, point in zip(densities, points)
             if RE_DENSITIES[0] * 0.999 <= density <= RE_DENSITIES[-1] * 1.001]
    re = device.emitter_resistance(upper)
    emitters = [Emitter(density, point, device.point_noise(point, TEMP_C))
                for density, point in zip(densities, points)]
    return emitters, re


def plateau(emitters, least_db):
    """Densities at the edges of the region within PLATEAU_DB of the least Fmin."""
    density = np.array([emitter.density for emitter in emitters])
    fmin = np.array([emitter.fmin_db for emitter in emitters])
    limit = least_db + PLATEAU_DB
    best = int(np.argmin(fmin))

    def edge(step):
        index = best
        while 0 <= index + step < len(fmin) and fmin[index + step] <= limit:
            index += step
        if not 0 <= index + step < len(fmin):
            return float(density[index]), False
        # log-linear interpolation to the crossing
        d0, d1 = math.log(density[index]), math.log(density[index + step])
        f0, f1 = fmin[index], fmin[index + step]
        return float(math.exp(d0 + (limit - f0) / (f1 - f0) * (d1 - d0))), True

    low, low_closed = edge(-1)
    high, high_closed = edge(+1)
    if not (low_closed and high_closed):
        raise SizingStop(f"the plateau runs past the sweep ({SWEEP[0]:g} to {SWEEP[-1]:g} A)")
    return low, high


# STEP 3: THE ARRAY

def evaluate_array(folder, emitters, density, cache):
    if emitters in cache:
        return cache[emitters]
    points = device.characterise(folder, f"q1_{emitters}", models(), array_lines(emitters),
                                 [density * emitters], VCE, FREQ)
    array = Array(emitters, density, points[0], device.point_noise(points[0], TEMP_C))
    cache[emitters] = array
    return array


def emitters_for_target(folder, density, estimate):
    """The emitter count whose Re(Zsopt) lies closest to RSOPT_TARGET, on the real array."""
    cache = {}
    count = max(1, int(round(estimate)))
    for _ in range(8):
        array = evaluate_array(folder, count, density, cache)
        guess = max(1, int(round(count * array.rsopt / RSOPT_TARGET)))
        if guess == count:
            break
        count = guess

    # Re(Zsopt) falls with the count, so the answer lies beside a sign change
    for _ in range(400):
        below = evaluate_array(folder, max(1, count - 1), density, cache)
        here = evaluate_array(folder, count, density, cache)
        above = evaluate_array(folder, count + 1, density, cache)
        if here.rsopt < RSOPT_TARGET and count > 1 and below.rsopt < RSOPT_TARGET:
            count -= 1
        elif here.rsopt > RSOPT_TARGET and above.rsopt > RSOPT_TARGET:
            count += 1
        else:
            break
    else:
        raise SizingStop(f"no emitter count brackets {RSOPT_TARGET} ohm at {density:g} A")
    options = [below, here, above]
    return min(options, key=lambda array: abs(array.rsopt - RSOPT_TARGET)), list(cache.values())


# STEP 4: INPUT MATCH

def input_match(array):
    ft = array.point.ft
    omega = 2 * math.pi * FREQ
    cin = array.point.y[0, 0].imag / omega
    le = Z0 / (2 * math.pi * ft)
    lb = 1 / (omega ** 2 * cin) - le
    return {"ft_hz": ft, "cin_f": cin, "le_h": le, "lb_h": lb}


# FLOW

def size(folder, forced_density=None):
    result = {"temp_c": TEMP_C, "vce_v": VCE, "freq_hz": FREQ, "iref_a": IREF,
              "stack_cap_a": STACK_CAP, "plateau_db": PLATEAU_DB}
    record = {"result": result, "emitters": [], "arrays": [], "stop": None}

    emitters, re = sweep_emitter(folder)
    record["emitters"] = emitters
    least = min(emitters, key=lambda emitter: emitter.fmin_db)
    result["re_ohm_per_emitter"] = re
    nearest = min(emitters, key=lambda emitter: abs(emitter.density - SERIES_DENSITY))
    result["r_series_ohm_per_emitter"] = nearest.point.r_series
    result["rb_section3_ohm_per_emitter"] = nearest.point.rb
    result["least_fmin_db"] = least.fmin_db
    result["least_fmin_density_a"] = least.density
    low, high = plateau(emitters, least.fmin_db)
    result["plateau_a"] = [low, high]
    ngspice_least = min(emitters, key=lambda emitter: emitter.ngspice_db)
    result["ngspice_least_nfmin_db"] = ngspice_least.ngspice_db
    result["ngspice_least_nfmin_density_a"] = ngspice_least.density

    # current for 50 ohm at the least-Fmin density, which no stack cap applies to
    at_least, tried = emitters_for_target(folder, least.density, least.rsopt / RSOPT_TARGET)
    record["arrays"] += tried
    result["least_fmin_emitters"] = at_least.emitters
    result["least_fmin_current_a"] = at_least.current
    result["least_fmin_rsopt_ohm"] = at_least.rsopt

    by_density = {round(emitter.density, 15): emitter for emitter in emitters}
    candidates = []
    for k in REFERENCE_COUNTS:
        emitter = by_density[round(IREF / k, 15)]
        candidates.append({"k": k, "density_a": emitter.density, "fmin_db": emitter.fmin_db,
                           "on_plateau": emitter.fmin_db <= least.fmin_db + PLATEAU_DB})
    result["candidates"] = candidates

    if forced_density is None:
        chosen = [candidate for candidate in candidates if candidate["on_plateau"]]
        if not chosen:
            best = min(candidates, key=lambda candidate: candidate["fmin_db"])
            record["stop"] = (
                f"no density iref/k with k >= {REFERENCE_COUNTS[0]} lies on the plateau; "
                f"the nearest is k = {best['k']} ({best['density_a'] * 1e6:.1f} uA), "
                f"{best['fmin_db'] - least.fmin_db:.3f} dB above the least Fmin")
            return record
        result["density_forced"] = False
    else:
        matches = [candidate for candidate in candidates
                   if abs(candidate["density_a"] - forced_density) <= 1e-6 * forced_density]
        if not matches:
            raise SizingStop(f"--density {forced_density:g} is not iref/k for a whole k "
                             f"from {REFERENCE_COUNTS[0]} to {REFERENCE_COUNTS[-1]}")
        chosen = matches
        result["density_forced"] = True

    # STEP 2 AND 3: most margin on Fmin among the candidates under the stack cap
    sized = []
    for candidate in sorted(chosen, key=lambda candidate: candidate["fmin_db"]):
        emitter = by_density[round(candidate["density_a"], 15)]
        array, tried = emitters_for_target(folder, emitter.density, emitter.rsopt / RSOPT_TARGET)
        record["arrays"] += tried
        candidate["q1_emitters"] = array.emitters
        candidate["stack_a"] = array.current
        sized.append((candidate, array))
        if array.current <= STACK_CAP:
            break
    fitting = [(candidate, array) for candidate, array in sized if array.current <= STACK_CAP]
    if not fitting:
        candidate, array = sized[0]
        record["stop"] = (f"the stack would take {array.current * 1e3:.2f} mA "
                          f"({array.emitters} emitters at {array.density * 1e6:.1f} uA), "
                          f"above the {STACK_CAP * 1e3:g} mA cap")
        return record
    candidate, array = fitting[0]

    result["k"] = candidate["k"]
    result["density_a"] = array.density
    result["fmin_db"] = candidate["fmin_db"]
    result["q1_emitters"] = array.emitters
    result["q1_cells"] = cells(array.emitters)
    result["stack_a"] = array.current
    result["rsopt_ohm"] = array.rsopt
    result["xsopt_ohm"] = array.parameters.zsop.imag
    result["q1_fmin_db"] = array.parameters.fmin_db
    result["q1_rn_ohm"] = array.parameters.rn
    result["q1_r_series_ohm"] = array.point.r_series
    result["q1_rb_section3_ohm"] = array.point.rb
    result["q1_ngspice_nfmin_db"] = array.point.nfmin_ieee_db(TEMP_C)
    result.update(input_match(array))
    return record


# RECORD

def write_json(record, path):
    path.parent.mkdir(parents=True, exist_ok=True)
    result = dict(record["result"], stop=record["stop"])
    result["sweep"] = [{"density_a": emitter.density, "fmin_db": emitter.fmin_db,
                        "rsopt_ohm": emitter.rsopt, "r_series_ohm": emitter.point.r_series,
                        "rb_section3_ohm": emitter.point.rb,
                        "ngspice_nfmin_db": emitter.ngspice_db}
                       for emitter in record["emitters"]]
    path.write_text(json.dumps(result, indent=2) + "\n")


def write_plot(record, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    emitters = record["emitters"]
    result = record["result"]
    density = np.array([emitter.density for emitter in emitters]) * 1e3
    fmin = [emitter.fmin_db for emitter in emitters]
    ngspice = [emitter.ngspice_db for emitter in emitters]
    rsopt = [emitter.rsopt for emitter in emitters]
    estimate = [emitter.density * emitter.rsopt / RSOPT_TARGET * 1e3 for emitter in emitters]

    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(5.6, 5.6), dpi=100)
    top.semilogx(density, fmin, color="C0", label="equations (7) to (9)")
    top.semilogx(density, ngspice, color="C0", linestyle=":", label="ngspice NFmin")
    low, high = result["plateau_a"]
    top.axvspan(low * 1e3, high * 1e3, color="C0", alpha=0.12, label="plateau")
    if "density_a" in result:
        label = "set with --density" if result["density_forced"] else "chosen"
        top.axvline(result["density_a"] * 1e3, color="C3", linewidth=1, label=label)
    top.set_ylabel("Fmin at 290 K (dB)")
    top.set_ylim(0, min(3.0, max(fmin) + 0.1))
    top.legend(fontsize=7)
    top.grid(True, which="both", alpha=0.3)

    bottom.semilogx(density, rsopt, color="C1", label="Re(Zsopt), one emitter")
    bottom.set_ylabel("Re(Zsopt) (ohm)")
    bottom.set_xlabel("collector current per emitter (mA)")
    bottom.grid(True, which="both", alpha=0.3)
    twin = bottom.twinx()
    twin.loglog(density, estimate, color="C2", linestyle="--",
                label="current for 50 ohm, scaled from one emitter")
    arrays = record["arrays"]
    twin.loglog([array.density * 1e3 for array in arrays],
                [array.current * 1e3 for array in arrays],
                "o", color="C2", markersize=3, label="current for 50 ohm, arrays simulated")
    twin.axhline(STACK_CAP * 1e3, color="C3", linewidth=1, linestyle=":", label="stack cap")
    twin.set_ylabel("stack current (mA)")
    lines = bottom.get_legend_handles_labels()
    more = twin.get_legend_handles_labels()
    figure.legend(lines[0] + more[0], lines[1] + more[1], fontsize=7, loc="lower center", ncol=2)
    figure.tight_layout(rect=(0, 0.08, 1, 1))
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path)
    plt.close(figure)


def cell_text(nx):
    full = nx.count(LARGEST_CELL)
    text = f"{full} x Nx={LARGEST_CELL}" if full else ""
    rest = [f"Nx={cells}" for cells in nx if cells != LARGEST_CELL]
    return " + ".join(([text] if text else []) + rest)


def write_note(record, path, run, command):
    result = record["result"]
    low, high = result["plateau_a"]

    def ua(value):
        return f"{value * 1e6:.1f} uA"

    lines = [
        "# Noise-parameter sizing of the input device",
        "",
        f"This note and its plot were generated by {command}, run {run}. "
        f"They are rewritten by `make sizing` and are not edited by hand.",
        "",
        "## Design",
        "",
        f"Q1 is sized by the bipolar noise-parameter equations (7) to (9) of Voinigescu et al., "
        f"\"A Scalable High-Frequency Noise Model for Bipolar Transistors with Application to "
        f"Optimal Transistor Sizing for Low-Noise Amplifier Design\" (Section II). We simulate "
        f"npn13G2 at tt, {TEMP_C:g} C and Vce {VCE:g} V, and take Y-parameters at "
        f"{FREQ / 1e9:g} GHz from .sp with the DC currents from the operating point. "
        f"rE + rB is the intercept of Re(1/Y11) against 1/f^2 from "
        f"{device.HIGH_BAND[0] / 1e9:g} to {device.HIGH_BAND[1] / 1e9:g} GHz, with the collector "
        f"shorted, at each bias. Every Fmin here is in dB with the source at 290 K. The NFmin "
        f"that ngspice reports from its own .sp noise analysis is listed beside the equations "
        f"as a cross-check.",
        "",
        f"Section III of the paper takes rB from Re{{Z11 - Z12}} below 1 GHz and rE from the "
        f"intercept of Re{{Z12}} against 1/Ic. On npn13G2 that rB carries a term of about "
        f"Ccs / (Cmu gm) from the collector-substrate junction, which no band removes, so it "
        f"reads several times the model's base resistance at these densities and would double "
        f"the Q1 emitter count. Both Section III readings of one emitter are listed below for "
        f"comparison, and neither enters the equations.",
        "",
        "The flow sweeps one emitter (Nx=1), finds the least Fmin and the plateau within "
        f"{PLATEAU_DB} dB of it, and picks the density iref/k with k >= {REFERENCE_COUNTS[0]} "
        "reference emitters that sits on the plateau with the least Fmin. At that density it "
        "simulates the real Q1 array (repeated Nx=10 instances with one smaller instance for a "
        f"remainder) and takes the emitter count that puts Re(Zsopt) nearest {RSOPT_TARGET:g} ohm. "
        f"It stops if the stack would take more than {STACK_CAP * 1e3:g} mA. Le = Z0/(2 pi fT) "
        "(equation 14) and Lb = 1/(w^2 Cin) - Le (equation 16) follow from fT (|h21| f at "
        f"{FREQ / 1e9:g} GHz) and Cin = Im(Y11)/w of the array at the chosen bias.",
        "",
        "## Results",
        "",
        "| Quantity | Value |",
        "|---|---|",
        f"| rE + rB of one emitter, from Y11 at {ua(SERIES_DENSITY)} | {result['r_series_ohm_per_emitter']:.1f} ohm |",
        f"| Section III readings of one emitter at {ua(SERIES_DENSITY)}: Re{{Z11 - Z12}} and rE | "
        f"{result['rb_section3_ohm_per_emitter']:.0f} ohm and {result['re_ohm_per_emitter']:.1f} ohm |",
        f"| Least Fmin (equations) | {result['least_fmin_db']:.3f} dB at {ua(result['least_fmin_density_a'])} per emitter |",
        f"| Plateau within {PLATEAU_DB} dB | {ua(low)} to {ua(high)} per emitter |",
        f"| Q1 for 50 ohm at the least-Fmin density | {result['least_fmin_emitters']} emitters, "
        f"{result['least_fmin_current_a'] * 1e3:.2f} mA |",
        f"| Least NFmin from ngspice's own .sp noise | {result['ngspice_least_nfmin_db']:.3f} dB at "
        f"{ua(result['ngspice_least_nfmin_density_a'])} per emitter |",
    ]
    if "density_a" in result:
        forced = " (set with --density, not chosen by the flow)" if result["density_forced"] else ""
        lines += [
            f"| Chosen density | {ua(result['density_a'])} per emitter, iref/{result['k']}{forced} |",
            f"| Fmin there (one emitter) | {result['fmin_db']:.3f} dB, "
            f"{result['fmin_db'] - result['least_fmin_db']:.3f} dB above the least |",
            f"| Q1 emitters | {result['q1_emitters']} ({cell_text(result['q1_cells'])}) |",
            f"| Stack current | {result['stack_a'] * 1e3:.2f} mA |",
            f"| Zsopt of Q1 | {result['rsopt_ohm']:.1f} {result['xsopt_ohm']:+.1f}j ohm |",
            f"| Fmin of Q1 (equations) | {result['q1_fmin_db']:.3f} dB |",
            f"| NFmin of Q1 (ngspice) | {result['q1_ngspice_nfmin_db']:.3f} dB |",
            f"| rE + rB of Q1 | {result['q1_r_series_ohm']:.3f} ohm |",
            f"| fT at the chosen bias | {result['ft_hz'] / 1e9:.1f} GHz |",
            f"| Cin | {result['cin_f'] * 1e15:.0f} fF |",
            f"| Le (equation 14) | {result['le_h'] * 1e9:.3f} nH |",
            f"| Lb (equation 16) | {result['lb_h'] * 1e9:.3f} nH |",
        ]
    lines += [""]

    if record["stop"]:
        lines += ["The flow stopped: " + record["stop"] + ". No density, emitter count or "
                  "inductor is chosen by this run.", ""]

    lines += [
        "The candidate densities iref/k are:",
        "",
        "| k | Density | Fmin | On the plateau | Q1 emitters | Stack |",
        "|---|---|---|---|---|---|",
    ]
    for candidate in result["candidates"]:
        if candidate["k"] > 10 and "q1_emitters" not in candidate:
            continue
        emitters = candidate.get("q1_emitters", "")
        stack = f"{candidate['stack_a'] * 1e3:.2f} mA" if "stack_a" in candidate else ""
        lines.append(f"| {candidate['k']} | {ua(candidate['density_a'])} | "
                     f"{candidate['fmin_db']:.3f} dB | {'yes' if candidate['on_plateau'] else 'no'} | "
                     f"{emitters} | {stack} |")
    lines += [
        "",
        "![Fmin and Re(Zsopt) against density](noise_sizing.png)",
        "",
        "## Values tuned on the whole amplifier",
        "",
        "The first cut above was tuned on the whole amplifier with the Q = 10 inductor models, "
        "the cascode and the bias network in place (rf bench at tt). The tuned values are read "
        "from the netlists in circuit/ each time this note is written.",
        "",
        "| Quantity | First cut | Tuned | Why it moved |",
        "|---|---|---|---|",
    ]
    tuned = tuned_values()
    first = {"q1": result.get("q1_emitters"), "le": result.get("le_h"), "lb": result.get("lb_h")}
    reasons = {
        "q1": "not moved" if tuned["q1"] == first["q1"] else
              "rounded to whole Nx=10 instances, because the extraction splits an array of mixed Nx "
              "into single emitters, each with its own mismatch draw, and a uniform row also draws "
              "symmetrically",
        "le": "Re(Zin) of the array grows more slowly than 2 pi fT Le, and the drawn base wiring "
              "lowers fT further, so Le is raised until the input resistance is 50 ohm on the "
              "extracted core, with 32 pH of estimated emitter wiring in series",
        "lb": "cancels the input reactance that is left with the larger Le, Cin and 60 pH of "
              "estimated base wiring in place",
    }
    for key, label, unit, scale in (("q1", "Q1 emitters", "", 1), ("le", "Le", " nH", 1e9),
                                    ("lb", "Lb", " nH", 1e9)):
        before = "" if first[key] is None else f"{first[key] * scale:.3g}{unit}"
        lines.append(f"| {label} | {before} | {tuned[key] * scale:.3g}{unit} | {reasons[key]} |")
    lines.append("")
    path.write_text("\n".join(lines))


def tuned_values():
    """Q1 emitters, Le and Lb as the netlists in circuit/ now hold them."""
    circuit = ROOT / "circuit"
    q1, _ = netlist.emitter_counts((circuit / "input_device.spice").read_text()
                                   + (circuit / "bias_mirror.spice").read_text())
    match = netlist.subcircuit((circuit / "input_match.spice").read_text(), "input_match")
    values = {"q1": q1}
    for key, name in (("le", "xle"), ("lb", "xlb")):
        lines = [line for line in match if line.split()[0] == name]
        if len(lines) != 1:
            raise ValueError(f"input_match holds {len(lines)} instances named {name}")
        _, _, parameters = netlist.instance(lines[0])
        values[key] = float(parameters["l"])
    return values


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python -m caelum.sizing")
    parser.add_argument("--density", type=float,
                        help="use this iref/k density (A per emitter) in place of the flow's choice")
    options = parser.parse_args(arguments)

    started = datetime.now(timezone.utc)
    run = f"{started:%Y-%m-%d %H:%M} UTC in {RUN_FOLDER.relative_to(ROOT)}"
    folder = spice.RunFolder(RUN_FOLDER / "spice")
    try:
        record = size(folder, options.density)
    except (SizingStop, spice.SpiceError, ValueError) as error:
        print(f"sizing failed: {error}", file=sys.stderr)
        return 1

    write_json(record, RUN_FOLDER / "result.json")
    write_plot(record, PLOT)
    if options.density is None:
        command = "`make sizing` (`python -m caelum.sizing`)"
    else:
        command = f"`python -m caelum.sizing --density {options.density:g}`"
    write_note(record, DOC, run, command)
    result = record["result"]
    print(f"least Fmin {result['least_fmin_db']:.3f} dB at "
          f"{result['least_fmin_density_a'] * 1e6:.1f} uA per emitter, plateau "
          f"{result['plateau_a'][0] * 1e6:.1f} to {result['plateau_a'][1] * 1e6:.1f} uA")
    print(f"50 ohm at the least-Fmin density: {result['least_fmin_emitters']} emitters, "
          f"{result['least_fmin_current_a'] * 1e3:.2f} mA")
    if record["stop"]:
        print(f"sizing stopped: {record['stop']}", file=sys.stderr)
        return 1
    print(f"chosen {result['density_a'] * 1e6:.1f} uA per emitter (k {result['k']}), "
          f"Q1 {result['q1_emitters']} emitters, stack {result['stack_a'] * 1e3:.2f} mA, "
          f"Re(Zsopt) {result['rsopt_ohm']:.1f} ohm")
    print(f"fT {result['ft_hz'] / 1e9:.1f} GHz, Le {result['le_h'] * 1e9:.3f} nH, "
          f"Lb {result['lb_h'] * 1e9:.3f} nH")
    return 0


if __name__ == "__main__":
    sys.exit(main())

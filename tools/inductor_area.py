#!/usr/bin/env python3
"""Estimates the area that Lb, Le and Lc would take as the kit's inductor2 PCell at a Q near 10."""
import contextlib
import math
import os
import re
import sys
import tempfile
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]

MU0 = 4e-7 * math.pi
CARRIER = 5.8e9
TARGET_Q = 10.0
L_TOLERANCE = 0.05

@dataclass(frozen=True)
class Metal:
    name: str
    thickness: float  # m
    sheet: float  # ohm per square


# typical values of the kit's own interconnect table
TOPMETAL2 = Metal("TopMetal2", 3.0e-6, 0.011)
TOPMETAL1 = Metal("TopMetal1", 2.0e-6, 0.018)

# Current-sheet coefficients of an octagonal spiral
C1, C2, C3, C4 = 1.07, 2.29, 0.0, 0.19

# The PCell's leads leave the spiral 30 um below its outer turn and end 1 um past the cell origin.
LEAD_CLEARANCE = 31e-6
# The IND keep-out octagon lies 30 um outside the spiral on every side.
KEEP_OUT = 30e-6

INDUCTORS = (("Lb", 1.85e-9), ("Le", 0.26e-9), ("Lc", 2.2e-9))

# No trace is made wider than 30 um, so that no turn becomes a plate above the 35 um at
# which the kit's deck asks for slits.
WIDEST = 30e-6
WIDTH_STEP = 0.5e-6
TURNS = range(1, 5)
GRID = 0.01e-6
PREFIXES = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


class EstimateError(Exception):
    pass


@dataclass(frozen=True)
class Spiral:
    turns: int
    width: float  # m
    space: float  # m
    inner: float  # m, inner diameter across the flats


# INDUCTANCE

def outer_diameter(spiral):
    return spiral.inner + 2 * spiral.turns * spiral.width + 2 * (spiral.turns - 1) * spiral.space


def inductance(spiral):
    """Current-sheet inductance of an octagonal spiral, with diameters taken across the flats."""
    inner, outer = spiral.inner, outer_diameter(spiral)
    if spiral.turns < 1 or spiral.width <= 0 or inner <= 0:
        raise EstimateError(f"{spiral} is not a spiral")
    average = 0.5 * (inner + outer)
    fill = (outer - inner) / (outer + inner)
    return MU0 * spiral.turns**2 * average * C1 / 2 * (math.log(C2 / fill) + C3 * fill + C4 * fill**2)


# RESISTANCE

def skin_depth(metal, frequency):
    resistivity = metal.sheet * metal.thickness
    return math.sqrt(resistivity / (math.pi * frequency * MU0))


def ac_resistance(metal, length, width, frequency):
    """Series resistance of a strip with the current in an effective thickness delta (1 - exp(-t / delta))."""
    depth = skin_depth(metal, frequency)
    effective = depth * (1 - math.exp(-metal.thickness / depth))
    return metal.sheet * metal.thickness * length / (width * effective)


def octagon_perimeter(across_flats):
    return 8 * math.tan(math.pi / 8) * across_flats


def spiral_length(spiral):
    """Centre-line length of the turns, each a closed octagon."""
    pitch = spiral.width + spiral.space
    return sum(octagon_perimeter(spiral.inner + spiral.width + 2 * turn * pitch) for turn in range(spiral.turns))


def lead_length(spiral):
    """Both leads. Past one turn they run on TopMetal1 under the turns to the inner one."""
    return 2 * (LEAD_CLEARANCE + spiral.turns * spiral.width + (spiral.turns - 1) * spiral.space)


def lead_metal(spiral):
    return TOPMETAL2 if spiral.turns == 1 else TOPMETAL1


def series_resistance(spiral, frequency):
    """Turns on TopMetal2 and the leads on their own metal. Crossings, vias and proximity effect are left out."""
    return (ac_resistance(TOPMETAL2, spiral_length(spiral), spiral.width, frequency)
            + ac_resistance(lead_metal(spiral), lead_length(spiral), spiral.width, frequency))


def quality(spiral, frequency):
    return 2 * math.pi * frequency * inductance(spiral) / series_resistance(spiral, frequency)


# GEOMETRY

def footprint(spiral):
    """Width and height of the PCell's bounding box, the keep-out octagon and the leads' 1 um below it."""
    side = outer_diameter(spiral) + 2 * KEEP_OUT
    return side, side + 1e-6


def inner_for(target, turns, width, space, least):
    """Inner diameter on the 0.01 um grid whose inductance is nearest the target, None if below least."""
    low, high = least, 2e-3
    if inductance(Spiral(turns, width, space, low)) > target:
        return None
    for _ in range(100):
        middle = 0.5 * (low + high)
        if inductance(Spiral(turns, width, space, middle)) < target:
            low = middle
        else:
            high = middle
    candidates = [math.floor(low / GRID) * GRID, math.ceil(low / GRID) * GRID]
    candidates = [inner for inner in candidates if inner >= least - 1e-12]
    if not candidates:
        return None
    return min(candidates, key=lambda inner: abs(inductance(Spiral(turns, width, space, inner)) - target))


def widths(narrowest):
    count = int(math.floor((WIDEST - narrowest) / WIDTH_STEP + 1e-9))
    return [narrowest + WIDTH_STEP * step for step in range(count + 1)]


def choose(target, least_inner, space, narrowest, frequency=CARRIER):
    """The spiral of least bounding box whose L is within 5 % of the target and whose Q reaches 10."""
    best = None
    for turns in TURNS:
        for width in widths(narrowest):
            inner = inner_for(target, turns, width, space, least_inner(turns, width, space))
            if inner is None:
                continue
            spiral = Spiral(turns, width, space, inner)
            if abs(inductance(spiral) / target - 1) > L_TOLERANCE or quality(spiral, frequency) < TARGET_Q:
                continue
            area = math.prod(footprint(spiral))
            if best is None or area < best[0]:
                best = (area, spiral)
    if best is None:
        raise EstimateError(f"no spiral of up to {max(TURNS)} turns and {WIDEST * 1e6:g} um reaches "
                            f"{target * 1e9:g} nH at Q {TARGET_Q:g}")
    return best[1]


# KIT PCELL

# The kit's library prints this on every PCell load where psutil is missing. It only uses psutil to
# name the processes above it, so the line is dropped.
PSUTIL_WARNING = "Warning: Python package 'psutil' not found!"


@contextlib.contextmanager
def kit_messages_to_stderr():
    """The kit's library logs through KLayout straight to file descriptor 1. That is caught, and all
    but the psutil warning goes to stderr, so that stdout holds only the table."""
    sys.stdout.flush()
    saved = os.dup(1)
    with tempfile.TemporaryFile() as caught:
        os.dup2(caught.fileno(), 1)
        try:
            yield
        finally:
            os.dup2(saved, 1)
            os.close(saved)
            caught.seek(0)
            for line in caught.read().decode(errors="replace").splitlines():
                if line.strip() != PSUTIL_WARNING:
                    print(line, file=sys.stderr)


def kit_number(text):
    """A PCell parameter such as 2.1u, 33.303pH or 577.7m."""
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)([fpnum]?)(?:H|ohm)?", str(text).strip())
    if not match:
        raise EstimateError(f"the PCell parameter {text!r} is not a number")
    return float(match[1]) * PREFIXES[match[2]]


def kit():
    """KLayout, the inductor2 PCell's parameter defaults and the kit's least inner diameter for a spiral."""
    if not os.environ.get("PDK_ROOT"):
        raise EstimateError("PDK_ROOT is not set, so the kit's inductor PCell can't be loaded")
    with kit_messages_to_stderr():
        sys.path.insert(0, str(ROOT / "layout"))
        try:
            import kit_cells
            from sg13g2_pycell_lib.ihp.utility_functions import inductor_minD
        except ImportError as error:
            raise EstimateError(f"the kit's PCell library can't be loaded ({error})") from None
    db = kit_cells.db
    library = db.Library.library_by_name("SG13_dev")
    declaration = library.layout().pcell_declaration("inductor2") if library else None
    if declaration is None:
        raise EstimateError("the kit's library SG13_dev has no inductor2 PCell")
    defaults = {parameter.name: parameter.default for parameter in declaration.get_parameters()}
    return db, defaults, inductor_minD


def kit_rules(defaults, inductor_minD):
    """Least width and space, and the least inner diameter that the PCell draws without raising it."""
    floor = kit_number(defaults["Dmin"])

    def least_inner(turns, width, space):
        return max(floor, inductor_minD(width * 1e6, space * 1e6, turns, 0.01) * 1e-6)
    return kit_number(defaults["Wmin"]), kit_number(defaults["Smin"]), least_inner


def kit_default(defaults):
    """The PCell's default spiral and its own fixed estimate of L for it."""
    spiral = Spiral(int(defaults["nr_r"]), kit_number(defaults["w"]), kit_number(defaults["s"]), kit_number(defaults["d"]))
    return spiral, kit_number(defaults["lEstim"])


def draw(db, spiral):
    """Bounding box (width, height) of the drawn PCell, and the outer diameter of its TopMetal2 turns."""
    layout = db.Layout()
    parameters = {"w": f"{spiral.width * 1e6:.2f}u", "s": f"{spiral.space * 1e6:.2f}u",
                  "d": f"{spiral.inner * 1e6:.2f}u", "nr_r": spiral.turns}
    cell = layout.create_cell("inductor2", "SG13_dev", parameters)
    if cell is None:
        raise EstimateError(f"the kit's inductor2 PCell did not draw {parameters}")
    box = cell.dbbox()
    turns = cell.dbbox_per_layer(layout.layer(134, 0))
    return box.width() * 1e-6, box.height() * 1e-6, turns.width() * 1e-6


@dataclass
class Estimate:
    default: Spiral  # the PCell's default spiral
    default_inductance: float  # the PCell's own fixed figure for it
    narrowest: float
    space: float
    records: list


def estimate():
    """The spirals chosen for Lb, Le and Lc, drawn by the kit's PCell."""
    db, defaults, inductor_minD = kit()
    narrowest, space, least_inner = kit_rules(defaults, inductor_minD)
    records = []
    for name, target in INDUCTORS:
        spiral = choose(target, least_inner, space, narrowest)
        with kit_messages_to_stderr():
            width, height, drawn_outer = draw(db, spiral)
        if abs(drawn_outer - outer_diameter(spiral)) > 0.05e-6:
            raise EstimateError(f"{name}: the PCell drew turns {drawn_outer * 1e6:.2f} um across, "
                                f"not the {outer_diameter(spiral) * 1e6:.2f} um estimated")
        records.append({
            "name": name, "target": target, "spiral": spiral,
            "inductance": inductance(spiral), "resistance": series_resistance(spiral, CARRIER),
            "quality": quality(spiral, CARRIER), "width": width, "height": height,
        })
    return Estimate(*kit_default(defaults), narrowest, space, records)


def table(records):
    lines = [
        "| Inductor | Target | Turns | Width | Inner diameter | L estimate | R at 5.8 GHz | Q at 5.8 GHz | PCell box | Area |",
        "|---|---|---|---|---|---|---|---|---|---|",
    ]
    for record in records:
        spiral = record["spiral"]
        lines.append(
            f"| {record['name']} | {record['target'] * 1e9:.2f} nH | {spiral.turns} | {spiral.width * 1e6:.1f} um "
            f"| {spiral.inner * 1e6:.2f} um | {record['inductance'] * 1e9:.3f} nH | {record['resistance']:.3f} ohm "
            f"| {record['quality']:.1f} | {record['width'] * 1e6:.1f} um by {record['height'] * 1e6:.1f} um "
            f"| {record['width'] * record['height'] * 1e6:.4f} mm2 |")
    total = sum(record["width"] * record["height"] for record in records)
    lines.append(f"| Total | | | | | | | | | {total * 1e6:.4f} mm2 |")
    return "\n".join(lines)


if __name__ == "__main__":
    try:
        result = estimate()
        print(f"inductor2 default spiral: {inductance(result.default) * 1e12:.1f} pH estimated, "
              f"{result.default_inductance * 1e12:.1f} pH by the PCell's own figure\n")
        print(table(result.records))
    except EstimateError as error:
        print(f"inductor_area: {error}", file=sys.stderr)
        sys.exit(1)

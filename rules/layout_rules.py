import argparse
import math
import sys
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db
import numpy as np


# LAYERS

ACTIV = (1, 0)
ACTIV_MASK = (1, 20)  # added to Activ at mask generation
CONT = (6, 0)
NSD = (7, 0)
NSD_BLOCK = (7, 21)
PSD = (14, 0)
NWELL = (31, 0)
PWELL_BLOCK = (46, 21)
DIGISUB = (60, 0)

METALS = {
    "Metal1": (8, 0),
    "Metal2": (10, 0),
    "Metal3": (30, 0),
    "Metal4": (50, 0),
    "Metal5": (67, 0),
    "TopMetal2": (134, 0),
}
MASK_DATATYPE = 20  # added to the metal at mask generation, so measured with it

# A GDS without these can't be a layout of the core, which needs devices,
# contacted ties and Metal1.
REQUIRED = {"Activ": ACTIV, "pSD": PSD, "Cont": CONT, "Metal1": METALS["Metal1"]}


# RULES

LU_B_REACH = 20.0
DISK_SIDES = 512
CHIP_MARGIN = 1.0
GDS_HEADER = b"\x00\x06\x00\x02"


@dataclass(frozen=True)
class WideRule:
    name: str
    layer: str
    space: float
    width: float  # wide means strictly wider than this
    run: float  # the space applies over a run strictly longer than this


WIDE_RULES = (
    WideRule("M1.e", "Metal1", 0.22, 0.3, 1.0),
    WideRule("M1.f", "Metal1", 0.6, 10.0, 10.0),  # the kit's 0.6 um case holds on Metal1 too
    *(
        rule
        for level in range(2, 6)
        for rule in (
            WideRule(f"M{level}.e", f"Metal{level}", 0.24, 0.39, 1.0),
            WideRule(f"M{level}.f", f"Metal{level}", 0.6, 10.0, 10.0),
        )
    ),
    # Measured inside IND regions too, although the kit exempts them.
    WideRule("TM2.bR", "TopMetal2", 5.0, 5.0, 50.0),
)


class RuleError(Exception):
    pass


@dataclass
class Finding:
    name: str
    count: int
    worst: str = ""
    note: str = ""

    def line(self):
        words = f"{self.name:<7} {self.count} violation{'' if self.count == 1 else 's'}"
        if self.worst:
            words += f", worst at {self.worst}"
        if self.note:
            words += f" ({self.note})"
        return words


# INPUT

def load(path):
    path = Path(path)
    if not path.is_file():
        raise RuleError(f"{path}: no such file")
    with path.open("rb") as stream:
        if stream.read(4) != GDS_HEADER:
            raise RuleError(f"{path}: not a GDS file")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise RuleError(f"{path}: unreadable GDS ({error})") from None
    tops = layout.top_cells()
    if len(tops) != 1:
        names = ", ".join(cell.name for cell in tops) or "none"
        raise RuleError(f"{path}: expected exactly one top cell, found {len(tops)} ({names})")
    return layout, tops[0]


def region(layout, top, *layers):
    result = db.Region()
    for number, datatype in layers:
        index = layout.find_layer(number, datatype)
        if index is not None:
            result.insert(top.begin_shapes_rec(index))
    return result.merged()


def to_dbu(value, dbu):
    units = value / dbu
    whole = round(units)
    if abs(units - whole) > 1e-6:
        raise RuleError(f"{value} um is not a whole number of database units ({dbu} um)")
    return whole


def check_required(layout, top):
    for name, (number, datatype) in REQUIRED.items():
        if region(layout, top, (number, datatype)).is_empty():
            raise RuleError(f"no {name} ({number}/{datatype}) in cell {top.name}, which the checks need")


def um(value, dbu):
    return f"{value * dbu:.3f}"


def place(x, y, dbu):
    return f"({um(x, dbu)}, {um(y, dbu)})"


# LU.b

def inscribed_disk(radius):
    """Polygon inside a circle of the given radius in database units.

    Vertices are rounded towards the centre, so every point of a Minkowski sum
    with it lies within the radius and a Euclidean reach is never overstated.
    The vertices on the axes sit exactly on the circle, so reach straight out
    from a Manhattan edge is exact. With 512 sides the chord falls short of
    the arc by under 0.4 nm at 20 um, plus at most 1 dbu of rounding.
    """
    points = []
    for step in range(DISK_SIDES):
        angle = 2 * math.pi * step / DISK_SIDES
        points.append(db.Point(int(radius * math.cos(angle)), int(radius * math.sin(angle))))
    return db.Polygon(points)


def p_regions(chip, nwell, digisub):
    """Connected p-type regions: the substrate and every island that NWell encloses.

    An island inside an NWell ring (such as the kit's isolbox) is an isolated
    PWell, so a tie outside it does not serve N+ inside it, nor the reverse.
    DigiSub areas are kept apart too, as the kit's deck does. The cell's
    bounding box is enlarged by CHIP_MARGIN so that an NWell crossing the
    whole cell does not split the substrate, which joins around it.
    """
    p_type = chip - nwell
    parts = (p_type - digisub, p_type & digisub)
    for part in parts:
        yield from part.merged(True, 0).each()


def edge_arrays(ties):
    starts, ends = [], []
    for polygon in ties.each():
        for edge in polygon.each_edge():
            starts.append((edge.p1.x, edge.p1.y))
            ends.append((edge.p2.x, edge.p2.y))
    return np.array(starts, dtype=float), np.array(ends, dtype=float)


def farthest_vertex(polygon, starts, ends):
    points = np.array([(p.x, p.y) for p in polygon.each_point_hull()], dtype=float)
    if len(starts) == 0:
        return math.inf, points[0]
    span = ends - starts
    squared_length = np.maximum((span ** 2).sum(axis=1), 1.0)
    offset = points[:, None, :] - starts[None, :, :]
    t = np.clip((offset * span[None]).sum(axis=2) / squared_length[None], 0.0, 1.0)
    nearest = starts[None] + t[..., None] * span[None]
    distance = np.sqrt(((points[:, None, :] - nearest) ** 2).sum(axis=2)).min(axis=1)
    worst = int(distance.argmax())
    return float(distance[worst]), points[worst]


def lu_b(layout, top):
    """LU.b: every part of N+Activ outside NWell lies within 20 um of a substrate tie.

    Derived as in SG13G2 Layout Rules, section 4.2 (Special Layer
    Configuration): nSD = NOT(pSD OR nSD:block) OR nSD:drawing,
    N+Activ = Activ AND nSD, PWell = NOT(NWell OR PWell:block), and a
    substrate tie is Activ AND pSD inside PWell. Activ includes its mask
    datatype. The check is stricter than the kit's deck in three ways:
    N+Activ under PWell:block is checked too (it sits in bare substrate,
    outside any well), a tie counts only where it holds a Cont, and it serves
    only N+Activ in its own p-region (see p_regions). PWell:drawing is left
    out of PWell because it is for internal use and would only add ties.
    """
    dbu = layout.dbu
    chip = db.Region(top.bbox().enlarged(to_dbu(CHIP_MARGIN, dbu)))
    activ = region(layout, top, ACTIV, ACTIV_MASK)
    psd = region(layout, top, PSD)
    nwell = region(layout, top, NWELL)
    cont = region(layout, top, CONT)

    nsd = (chip - (psd | region(layout, top, NSD_BLOCK))) | region(layout, top, NSD)
    n_plus = (activ & nsd) - nwell
    pwell = chip - (nwell | region(layout, top, PWELL_BLOCK))
    ties = activ & psd & pwell
    disk = inscribed_disk(to_dbu(LU_B_REACH, dbu))

    count, worst_distance, worst_point = 0, -1.0, None
    for area in p_regions(chip, nwell, region(layout, top, DIGISUB)):
        area = db.Region(area)
        exposed = n_plus & area
        if exposed.is_empty():
            continue
        served = (ties & area).merged().overlapping(cont)
        if not served.is_empty():
            exposed = exposed - served.minkowski_sum(disk)
        starts, ends = edge_arrays(served)
        for polygon in exposed.merged().each():
            count += 1
            distance, point = farthest_vertex(polygon, starts, ends)
            if distance > worst_distance:
                worst_distance, worst_point = distance, point

    if not count:
        return Finding("LU.b", 0)
    where = place(worst_point[0], worst_point[1], dbu)
    if math.isinf(worst_distance):
        return Finding("LU.b", count, f"{where}, no contacted tie in its p-region")
    return Finding("LU.b", count, f"{where}, {um(worst_distance, dbu)} um from a contacted tie")


# WIDE-LINE SPACING

def direction(edge):
    dx, dy = edge.dx(), edge.dy()
    step = math.gcd(abs(dx), abs(dy))
    if step == 0:
        return None
    dx, dy = dx // step, dy // step
    if dx < 0 or (dx == 0 and dy < 0):
        dx, dy = -dx, -dy
    return dx, dy


def longer_than(polygon, key, run):
    """Length of a gap along its edges and whether it exceeds run (both in dbu)."""
    dx, dy = key
    if dy == 0:
        length = polygon.bbox().width()
        return length, length > run
    if dx == 0:
        length = polygon.bbox().height()
        return length, length > run
    # A diagonal length is irrational, so it counts as long enough within 1e-6 dbu.
    norm = math.hypot(dx, dy)
    along = [(point.x * dx + point.y * dy) / norm for point in polygon.each_point_hull()]
    length = max(along) - min(along)
    return length, length > run - 1e-6


def wide_spacing(metal, rule, dbu):
    """Spaces below rule.space beside the wide part of a layer, over a run above rule.run.

    The wide part is the opening of the merged layer by a square of side
    rule.width, so a line exactly rule.width wide is not wide. Facing edges
    of the wide part and of the whole layer (another line or a notch of the
    same one) closer than rule.space are found by projection, unshielded, and
    each gap is the area between them. Gaps that face the same way are merged
    before the run is taken along them, so a neighbour that jogs within the
    space still adds up to one run. The kit's deck takes the run per edge
    pair, which can miss such a neighbour. All of this is exact on the grid
    for Manhattan shapes.
    """
    half = to_dbu(rule.width / 2, dbu)
    space = to_dbu(rule.space, dbu)
    run = to_dbu(rule.run, dbu)
    wide = metal.sized(-half).sized(half)
    if wide.is_empty():
        return Finding(rule.name, 0)
    pairs = wide.separation_check(
        metal,
        space,
        whole_edges=False,
        metrics=db.Region.Projection,
        shielded=False,
        zero_distance_mode=db.Region.NeverIncludeZeroDistance,
    )

    groups = {}
    for pair in pairs.each():
        key = direction(pair.first)
        gap = pair.polygon(0)
        if key is not None and gap.area() > 0:
            groups.setdefault(key, []).append((pair.distance(), gap))

    count, worst = 0, None
    for key, gaps in groups.items():
        merged = db.Region([gap for _, gap in gaps]).merged()
        for component in merged.each():
            length, violates = longer_than(component, key, run)
            if not violates:
                continue
            count += 1
            outline = db.Region(component)
            box = component.bbox()
            inside = [
                (distance, gap)
                for distance, gap in gaps
                if gap.bbox().inside(box) and (db.Region(gap) - outline).is_empty()
            ]
            distance, gap = min(inside or gaps, key=lambda item: item[0])
            if worst is None or (distance, -length) < (worst[0], -worst[1]):
                worst = (distance, length, gap.bbox().center())

    if not count:
        return Finding(rule.name, 0)
    distance, length, center = worst
    return Finding(
        rule.name,
        count,
        f"{place(center.x, center.y, dbu)}, {um(distance, dbu)} um space over a {um(length, dbu)} um run",
    )


# MAIN

def measure(path):
    layout, top = load(path)
    check_required(layout, top)
    findings = [lu_b(layout, top)]
    for rule in WIDE_RULES:
        number, datatype = METALS[rule.layer]
        metal = region(layout, top, (number, datatype), (number, MASK_DATATYPE))
        if metal.is_empty():
            findings.append(Finding(rule.name, 0, note=f"no {rule.layer} drawn"))
        else:
            findings.append(wide_spacing(metal, rule, layout.dbu))
    return findings


def main(argv=None):
    parser = argparse.ArgumentParser(description="Measure LU.b and the wide-line spacing rules on a GDS.")
    parser.add_argument("gds", help="flat-read GDS with exactly one top cell")
    args = parser.parse_args(argv)
    try:
        findings = measure(args.gds)
    except RuleError as error:
        print(f"layout_rules: {error}", file=sys.stderr)
        return 2
    for finding in findings:
        print(finding.line())
    return 1 if any(finding.count for finding in findings) else 0


if __name__ == "__main__":
    sys.exit(main())

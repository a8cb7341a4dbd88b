import argparse
import json
import math
import sys
from dataclasses import dataclass

from ovate_cells.checks.common import CheckError, drc_layers, read_gds, rule_decks, rule_length

RULE = "LU_b"
LAYER_NAMES = ("activ_drw", "psd_drw", "nsd_block", "nwell_drw", "pwell_block", "digisub_drw", "cont_drw",
               "metal1_drw")
TOLERANCE_UM = 0.0005       # the printed distance is at most this far below the true largest
CHUNK = 4_000_000           # point-edge pairs per numpy step


@dataclass
class Measure:
    largest: float | None       # um, None without N+ area or without a tie
    x: float                    # um, the farthest point, or the N+ area's lower left corner without a tie
    y: float
    limit: float                # um
    areas: int                  # N+ polygons
    ties: int                   # contacted tie polygons

    @property
    def ok(self):
        return self.areas == 0 or (self.largest is not None and self.largest <= self.limit + 1e-9)

    def line(self):
        verdict = "pass" if self.ok else "fail"
        if self.areas == 0:
            return f"lu_b no N+ area outside NWell limit={self.limit:.3f} um {verdict}"
        if self.largest is None:
            return (f"lu_b no contacted substrate tie for the N+ area at ({self.x:.3f}, {self.y:.3f}) "
                    f"limit={self.limit:.3f} um {verdict}")
        return (f"lu_b largest={self.largest:.3f} um at ({self.x:.3f}, {self.y:.3f}) limit={self.limit:.3f} um "
                f"{verdict}")


# KIT
def kit_rules(name):
    """Layer numbers from the kit's layers_def.drc and the LU.b limit (um) from its default rule table."""
    decks = rule_decks(name)
    layers = drc_layers(name, LAYER_NAMES)

    tables = sorted(decks.glob("*_tech_default.json"))
    if len(tables) != 1:
        raise CheckError(f"{decks} holds {len(tables)} default rule tables (*_tech_default.json), expected 1")
    try:
        limit = json.loads(tables[0].read_text())["drc_rules"][RULE]
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise CheckError(f"cannot read {RULE} from {tables[0]}: {error!r}") from error
    return layers, rule_length(RULE, limit, tables[0])


# INPUTS
def load(gds_path):
    return read_gds(gds_path)


def drawn(layout, top, layers):
    """Every layer LU.b reads, merged, by its name in the kit's layer map."""
    import klayout.db as db

    return {name: db.Region(top.begin_shapes_rec(layout.layer(*layers[name]))).merged() for name in LAYER_NAMES}


def derive(regions, bbox, dbu):
    """N+ Activ and contacted substrate ties outside NWell, as the kit derives them for LU.b, in dbu."""
    import klayout.db as db

    activ, psd, nsd_block = regions["activ_drw"], regions["psd_drw"], regions["nsd_block"]
    nwell, pwell_block, digisub = regions["nwell_drw"], regions["pwell_block"], regions["digisub_drw"]
    cont, metal1 = regions["cont_drw"], regions["metal1_drw"]

    # PWell as the kit derives it
    border = digisub - digisub.sized(-max(1, round(0.001 / dbu)))
    pwell = db.Region(bbox) - pwell_block - nwell - border

    # N+ Activ is taken as the kit's deck takes it, Activ without pSD or nSD:block, because the n+ implant is
    # the default in this kit and nSD (7/0) is rarely drawn.
    n_active = ((activ - psd - nsd_block) & pwell).merged()
    p_active = (activ & psd & pwell).merged()
    ties = p_active.interacting(cont & metal1 & p_active).merged()
    return n_active, ties


# DISTANCE
def _edges(region):
    import numpy as np

    rows = [(edge.p1.x, edge.p1.y, edge.p2.x, edge.p2.y) for edge in region.edges().each()]
    return np.array(rows, dtype=float).reshape(-1, 4)


def _chunks(points, edges):
    step = max(1, CHUNK // max(1, len(edges)))
    for start in range(0, len(points), step):
        yield points[start:start + step]


def inside(points, edges):
    """Even-odd test of points against the edges of merged polygons, holes included."""
    import numpy as np

    x1, y1, x2, y2 = (edges[:, index] for index in range(4))
    parts = []
    for chunk in _chunks(points, edges):
        px, py = chunk[:, :1], chunk[:, 1:]
        straddle = (y1 > py) != (y2 > py)
        with np.errstate(divide="ignore", invalid="ignore"):
            crossing = x1 + (py - y1) * (x2 - x1) / (y2 - y1)
        parts.append((straddle & (px < crossing)).sum(axis=1) % 2 == 1)
    return np.concatenate(parts) if parts else np.zeros(0, dtype=bool)


def nearest(points, edges):
    """Distance from each point to the nearest edge, and the nearest point on that edge."""
    import numpy as np

    x1, y1, x2, y2 = (edges[:, index] for index in range(4))
    dx, dy = x2 - x1, y2 - y1
    length2 = dx * dx + dy * dy
    distances, feet = [], []
    for chunk in _chunks(points, edges):
        px, py = chunk[:, :1], chunk[:, 1:]
        t = np.clip(((px - x1) * dx + (py - y1) * dy) / length2, 0.0, 1.0)
        fx, fy = x1 + t * dx, y1 + t * dy
        squared = (px - fx) ** 2 + (py - fy) ** 2
        index = squared.argmin(axis=1)
        rows = np.arange(len(chunk))
        distances.append(np.sqrt(squared[rows, index]))
        feet.append(np.stack((fx[rows, index], fy[rows, index]), axis=1))
    if not distances:
        return np.zeros(0), np.zeros((0, 2))
    return np.concatenate(distances), np.concatenate(feet)


def to_ties(points, tie_edges):
    import numpy as np

    distance, _ = nearest(points, tie_edges)
    return np.where(inside(points, tie_edges), 0.0, distance)


def farthest(area, ties, tolerance):
    """Largest distance from a point of the area to the nearest tie, and that point, in dbu.

    A branch and bound over squares. The distance to the ties changes by at most the distance moved, so
    no point of a square is farther than its centre's distance plus the half diagonal. Every distance
    kept as the best belongs to a point of the area: a vertex, a centre inside an N+ polygon, or the
    point of the polygon's outline nearest to a centre just outside. A square is split into four until
    it cannot hold a point farther than the best plus the tolerance, which happens at the latest when
    its half diagonal is half the tolerance. The best found is therefore the true largest to within the
    tolerance, never above it.
    """
    import klayout.db as db
    import numpy as np

    tie_edges = _edges(ties)
    vertices = _edges(area)[:, :2]
    values = to_ties(vertices, tie_edges)
    index = int(values.argmax())
    best, point = float(values[index]), vertices[index]

    # one starting square per N+ polygon, all polygons refined level by level together
    polygons = [_edges(db.Region(polygon)) for polygon in area.each()]
    boxes = [polygon.bbox() for polygon in area.each()]
    centres = np.array([[box.center().x, box.center().y] for box in boxes], dtype=float)
    halves = np.array([max(box.width(), box.height()) / 2 for box in boxes], dtype=float)
    owners = np.arange(len(boxes))
    corners = np.array([[-1, -1], [-1, 1], [1, -1], [1, 1]], dtype=float)
    while len(centres):
        radii = halves * math.sqrt(2)

        # squares that meet their polygon
        within = np.zeros(len(centres), dtype=bool)
        gap, feet = np.zeros(len(centres)), np.zeros((len(centres), 2))
        for owner in np.unique(owners):
            rows = owners == owner
            within[rows] = inside(centres[rows], polygons[owner])
            gap[rows], feet[rows] = nearest(centres[rows], polygons[owner])
        meets = within | (gap <= radii)
        centres, halves, owners = centres[meets], halves[meets], owners[meets]
        within, feet, radii = within[meets], feet[meets], radii[meets]
        reach = to_ties(centres, tie_edges)

        # best point so far
        witnesses = np.where(within[:, None], centres, feet)
        values = np.where(within, reach, to_ties(witnesses, tie_edges))
        if len(values) and values.max() > best:
            index = int(values.argmax())
            best, point = float(values[index]), witnesses[index]

        # split what may still hold a farther point
        keep = reach + radii > best + tolerance
        centres, halves, owners = centres[keep], halves[keep] / 2, owners[keep]
        centres = (centres[:, None, :] + halves[:, None, None] * corners[None, :, :]).reshape(-1, 2)
        halves, owners = np.repeat(halves, 4), np.repeat(owners, 4)
    return best, point


def measure(gds_path, layers_name="ihp-sg13g2"):
    layers, limit = kit_rules(layers_name)
    layout, top = load(gds_path)
    regions = drawn(layout, top, layers)

    # nothing to measure
    if all(region.is_empty() for region in regions.values()):
        listing = ", ".join(f"{name} {number}/{datatype}" for name, (number, datatype) in layers.items())
        raise CheckError(f"cell {top.name} of {gds_path} holds no shape on any layer that LU.b reads ({listing})")

    dbu = layout.dbu
    area, ties = derive(regions, top.bbox(), dbu)
    if area.is_empty():
        return Measure(None, 0.0, 0.0, limit, 0, ties.count())
    if ties.is_empty():
        corner = area.bbox().p1
        return Measure(None, corner.x * dbu, corner.y * dbu, limit, area.count(), 0)
    largest, (x, y) = farthest(area, ties, TOLERANCE_UM / dbu)
    return Measure(largest * dbu, x * dbu, y * dbu, limit, area.count(), ties.count())


# RUN
def main(argv=None):
    parser = argparse.ArgumentParser(description="largest distance from N+ Activ outside NWell to a contacted "
                                                 "substrate tie, against the kit's LU.b limit")
    parser.add_argument("gds")
    parser.add_argument("--layers", default="ihp-sg13g2", help="kit whose layer map and rule table apply")
    args = parser.parse_args(argv)
    try:
        result = measure(args.gds, args.layers)
    except CheckError as error:
        sys.stderr.write(f"ERROR: lu_b: {error}\n")
        return 2
    print(result.line())
    if not result.ok:
        sys.stderr.write(f"ERROR: lu_b: N+ Activ on {args.gds} lies farther than {result.limit:.3f} um from a "
                         f"contacted substrate tie\n")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

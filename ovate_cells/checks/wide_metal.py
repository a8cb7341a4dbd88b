import argparse
import bisect
import json
import sys
from dataclasses import dataclass

from ovate_cells.checks.common import CheckError, drc_layers, read_gds, report, rule_decks, rule_length
from ovate_cells.checks.layout import Result

RULE_TABLE = "sg13g2_tech_default.json"
SEARCH = 2.0                # the smallest space is looked for out to this multiple of the limit

# layer, its name in the kit's layer map, rule key in the kit's table, layer that takes shapes out of the wide part
RULES = (
    ("Metal1", "metal1_drw", "M1_e", None),
    ("Metal1", "metal1_drw", "M1_f", None),
    ("Metal2", "metal2_drw", "Mn_e", None),
    ("Metal2", "metal2_drw", "Mn_f", None),
    ("Metal3", "metal3_drw", "Mn_e", None),
    ("Metal3", "metal3_drw", "Mn_f", None),
    ("Metal4", "metal4_drw", "Mn_e", None),
    ("Metal4", "metal4_drw", "Mn_f", None),
    ("Metal5", "metal5_drw", "Mn_e", None),
    ("Metal5", "metal5_drw", "Mn_f", None),
    # the kit leaves metal under the inductor marker out of the wide lines of TM2.bR
    ("TopMetal2", "topmetal2_drw", "TM2_bR", "ind_drw"),
)


@dataclass
class Rule:
    layer: str
    kit_layer: str
    key: str
    width: float                # um, a line must be wider than this
    run: float                  # um, over a parallel run longer than this
    space: float                # um, the least space allowed there
    excluded: str = None

    @property
    def name(self):
        return f"{self.layer} wide {self.width}/{self.run}"


@dataclass
class Gap:
    distance: int               # dbu
    x: float                    # middle of the gap, dbu
    y: float


# KIT TABLES
def kit_rules(kit_name="ihp-sg13g2"):
    path = rule_decks(kit_name) / RULE_TABLE
    try:
        table = json.loads(path.read_text())["drc_rules"]
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise CheckError(f"cannot read the kit's rule table {path}: {error}") from error

    if not isinstance(table, dict):
        raise CheckError(f"drc_rules in the kit's rule table {path} is not a table")

    rules = []
    for layer, kit_layer, key, excluded in RULES:
        values = []
        for name in (f"{key}_w", f"{key}_cr", key):
            if name not in table:
                raise CheckError(f"the kit's rule table {path} has no {name}")
            values.append(rule_length(name, table[name], path))
        rules.append(Rule(layer, kit_layer, key, *values, excluded=excluded))
    return rules


def kit_layers(kit_name="ihp-sg13g2"):
    """Layer and datatype of each layer the rules read, from the kit's own DRC layer map."""
    return drc_layers(kit_name, sorted({rule[1] for rule in RULES} | {rule[3] for rule in RULES if rule[3]}))


# INPUTS
def load(gds_path, cell=None):
    return read_gds(gds_path, cell)


def shapes(layout, top, number_datatype):
    import klayout.db as db

    index = layout.find_layer(*number_datatype)
    if index is None:
        return db.Region()
    return db.Region(top.begin_shapes_rec(index)).merged()


# GEOMETRY
# A line is wide where a square more than the rule's width across fits inside the merged metal (the opening
# that the kit's decks draw with sized(-w/2).sized(w/2)), so the width is measured across the line and shapes
# that abut count as one. A pair is an edge of the wide part and an edge of the metal, parallel, with their
# outsides facing each other. Its space is the distance between the two edges and its run the length over
# which their projections overlap. A shape lying between the two does not hide the pair.
# Note that the kit's sep(wide) finds no pair of two wide lines, because each wide line shields itself there,
# so such a pair can fail here and pass the kit's DRC.
def outward(edge):
    """The outward normal of a Manhattan edge as (axis, sign), axis 0 for x. KLayout keeps the inside on
    the right of an edge."""
    if edge.dx() == 0:
        return 0, -1 if edge.dy() > 0 else 1
    return 1, 1 if edge.dx() > 0 else -1


def manhattan_edges(region, layer, dbu):
    edges = list(region.edges().each())
    for edge in edges:
        if edge.dx() != 0 and edge.dy() != 0:
            raise CheckError(f"{layer} has an edge off the axes at ({edge.p1.x * dbu:.3f}, {edge.p1.y * dbu:.3f}) "
                             f"um, and this measurement covers Manhattan metal only")
    return edges


def smallest_gap(metal, wide, window, run, layer, dbu):
    """The smallest space (dbu) below window between a wide edge and a facing metal edge whose projections
    overlap by more than run (dbu), or None."""
    # metal edges by outward normal, each list sorted by the edge's position across itself
    facing = {}
    for edge in manhattan_edges(metal, layer, dbu):
        axis, sign = outward(edge)
        across = edge.p1.x if axis == 0 else edge.p1.y
        along = sorted((edge.p1.y, edge.p2.y) if axis == 0 else (edge.p1.x, edge.p2.x))
        facing.setdefault((axis, sign), []).append((across, *along))
    for entries in facing.values():
        entries.sort()

    best = None
    for edge in manhattan_edges(wide, layer, dbu):
        axis, sign = outward(edge)
        across = edge.p1.x if axis == 0 else edge.p1.y
        low, high = sorted((edge.p1.y, edge.p2.y) if axis == 0 else (edge.p1.x, edge.p2.x))
        entries = facing.get((axis, -sign), [])
        # only the edges on the outside of this one, nearer than the window
        if sign > 0:
            start = bisect.bisect_right(entries, (across, float("inf"), float("inf")))
            stop = bisect.bisect_left(entries, (across + window,))
        else:
            start = bisect.bisect_right(entries, (across - window, float("inf"), float("inf")))
            stop = bisect.bisect_left(entries, (across,))
        for other, other_low, other_high in entries[start:stop]:
            overlap = min(high, other_high) - max(low, other_low)
            if overlap <= run:
                continue
            middle_along = (max(low, other_low) + min(high, other_high)) / 2
            middle_across = (across + other) / 2
            x, y = (middle_across, middle_along) if axis == 0 else (middle_along, middle_across)
            gap = Gap(abs(other - across), x, y)
            if best is None or (gap.distance, gap.x, gap.y) < (best.distance, best.x, best.y):
                best = gap
    return best


# MEASUREMENT
def measure(layout, top, rules, layers):
    dbu = layout.dbu
    metals = {rule.kit_layer: shapes(layout, top, layers[rule.kit_layer]) for rule in rules}
    # A cell with no metal at all is an error, because it points at a wrong cell or layer map.
    if all(metal.is_empty() for metal in metals.values()):
        names = list(dict.fromkeys(rule.layer for rule in rules))
        raise CheckError(f"cell {top.name} has no shape on {', '.join(names[:-1])} or {names[-1]}, "
                         f"so there is nothing to measure")

    results = []
    for rule in rules:
        metal = metals[rule.kit_layer]
        source = metal
        if rule.excluded:
            source = (metal - shapes(layout, top, layers[rule.excluded])).merged()
        half = round(rule.width / 2 / dbu)
        wide = source.sized(-half).sized(half).merged()
        limit = round(rule.space / dbu)

        gap = None
        if not wide.is_empty():
            gap = smallest_gap(metal, wide, round(SEARCH * rule.space / dbu), round(rule.run / dbu), rule.layer, dbu)
        if gap is None:
            results.append(Result(f"{rule.name} none found", True))
            continue
        results.append(Result(f"{rule.name} smallest={gap.distance * dbu:.3f} um at "
                              f"({gap.x * dbu:.3f}, {gap.y * dbu:.3f}) limit={rule.space:.3f} um",
                              gap.distance >= limit))
    return results


def check(gds_path, kit_name="ihp-sg13g2", cell=None):
    rules = kit_rules(kit_name)
    layers = kit_layers(kit_name)
    layout, top = load(gds_path, cell)
    return measure(layout, top, rules, layers)


# RUN
def main(argv=None):
    parser = argparse.ArgumentParser(description="smallest space beside wide metal lines, against the kit's "
                                                 "wide-metal rules (our own measurement, not the sign-off DRC)")
    parser.add_argument("gds")
    parser.add_argument("--layers", default="ihp-sg13g2", help="kit whose layer map and rule table are read")
    parser.add_argument("--cell", help="cell to measure when the GDS holds several top cells")
    args = parser.parse_args(argv)
    try:
        results = check(args.gds, args.layers, args.cell)
    except CheckError as error:
        sys.stderr.write(f"ERROR: wide metal: {error}\n")
        return 2
    return report("wide metal", results, f"rules are broken in {args.gds}")


if __name__ == "__main__":
    sys.exit(main())

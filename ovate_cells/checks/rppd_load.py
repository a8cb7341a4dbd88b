import statistics
from dataclasses import dataclass

from ovate_cells.checks.common import CheckError, size_nm, whole
from ovate_cells.checks.layout import PIN_TEXT, TOLERANCE_NM, Result, along_x, centroid, pitch_result, ties, um
from ovate_cells.layout.common import LAYERS

DUMMY = "DUMMY"
GROUND = "VSS"
POLYRES = (128, 0)          # the resistor body and marker of the rppd PCell
SALBLOCK = (28, 0)
NSD = (7, 0)                # rhigh carries nSD as well, rppd never does
WIRING = ("GatPoly", "Cont", "Metal1", "Via1", "Metal2", "Via2", "Metal3")


@dataclass
class Unit:
    nets: tuple                 # net ids of the contacted ends
    labels: dict                # net id -> label, "" when unlabelled
    area: float                 # body area, nm2
    x: float                    # body centroid, nm
    y: float
    box: object                 # body bounding box, dbu
    name: str = ""
    problem: str = ""

    @property
    def dummy(self):
        return len(self.nets) == 2 and self.nets[0] == self.nets[1] and self.labels[self.nets[0]] == GROUND


# INPUTS
def loads_of(params):
    loads = params.get("loads")
    if (not isinstance(loads, list) or len(loads) != 2 or len(set(loads)) != 2
            or not all(isinstance(name, str) and name for name in loads)):
        raise CheckError(f"the parameters of {params.get('cell')} name no two 'loads' ({loads!r})")
    return tuple(loads)


def _region(layout, top, layer):
    import klayout.db as db

    return db.Region(top.begin_shapes_rec(layout.layer(*layer))).merged()


def _inside(polygon):
    """A point inside a polygon, the corner average of its first trapezoid."""
    import klayout.db as db

    points = list(polygon.decompose_trapezoids()[0].each_point())
    return db.Point(sum(point.x for point in points) // len(points), sum(point.y for point in points) // len(points))


# EXTRACTION
def extract(layout, top):
    """Every rppd unit with the nets of its two ends, from a flat copy of the cell.

    A unit is PolyRes under pSD and SalBlock without nSD. Its ends are the
    GatPoly pieces that touch it, which the contacts join to the metals.
    """
    import klayout.db as db

    polyres = _region(layout, top, POLYRES)
    bodies = (polyres & _region(layout, top, LAYERS["pSD"]) & _region(layout, top, SALBLOCK)).merged()
    bodies = bodies.not_interacting(_region(layout, top, NSD))

    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
    wiring = [l2n.make_layer(layout.layer(*LAYERS[name]), name) for name in WIRING]
    texts = [l2n.make_text_layer(layout.layer(*LAYERS[name]), name) for name in PIN_TEXT]
    for lower, upper in zip(wiring, wiring[1:]):
        l2n.connect(lower)
        l2n.connect(lower, upper)
    l2n.connect(wiring[-1])
    for metal, text in zip(wiring[2::2], texts):
        l2n.connect(metal, text)
    l2n.extract_netlist()

    poly = _region(layout, top, LAYERS["GatPoly"])
    units = []
    for body in bodies.each():
        ends = poly.interacting(db.Region(body))
        nets, labels = [], {}
        for end in ends.each():
            net = l2n.probe_net(wiring[0], _inside(end))
            key = net.cluster_id if net is not None else ("open", len(units), len(nets))
            nets.append(key)
            labels[key] = net.name if net is not None and net.name else ""
        area, x, y = centroid(db.Region(body))
        unit = Unit(nets=tuple(nets), labels=labels, area=area, x=x, y=y, box=body.bbox())
        if len(nets) != 2:
            unit.problem = f"{len(nets)} contacted ends, not 2"
        units.append(unit)
    return units


# NAMES
def name_units(units, loads):
    """Name each unit by the load label on one of its ends, or by the load label that its series chain
    reaches through unlabelled nodes."""
    by_net = {}
    for unit in units:
        if not unit.problem and not unit.dummy:
            for net in set(unit.nets):
                by_net.setdefault(net, []).append(unit)

    for unit in units:
        if unit.problem:
            continue
        if unit.dummy:
            unit.name = DUMMY
            continue
        if unit.nets[0] == unit.nets[1]:
            unit.problem = f"both ends on one net ({unit.labels[unit.nets[0]] or 'unlabelled'})"
            continue
        # KLayout joins the texts of a net that carries several with commas
        shorted = [unit.labels[net] for net in unit.nets
                   if "," in unit.labels[net] and set(unit.labels[net].split(",")) & set(loads)]
        if shorted:
            unit.problem = f"an end net carries several labels ({shorted[0]})"
            continue
        found = {unit.labels[net] for net in unit.nets if unit.labels[net] in loads}

        # an inner node: walk along the chain until labelled nets stop it
        visited = set(unit.nets)
        frontier = [net for net in unit.nets if not unit.labels[net]]
        while frontier and not found:
            following = []
            for net in frontier:
                for other in by_net.get(net, []):
                    for far in other.nets:
                        if far in visited:
                            continue
                        visited.add(far)
                        if other.labels[far] in loads:
                            found.add(other.labels[far])
                        elif not other.labels[far]:
                            following.append(far)
            frontier = following

        if len(found) > 1:
            unit.problem = f"it reaches both {' and '.join(sorted(found))}"
        elif found:
            unit.name = found.pop()
        else:
            unit.problem = f"it reaches neither {' nor '.join(loads)}"


def where(unit):
    return f"at ({unit.x / 1000:.3f}, {unit.y / 1000:.3f}) um"


# CHECKS
def size_results(units, size):
    """A body of another size is no unit (two bodies drawn into one, or a PCell of other W and L), so it is
    left unnamed and counts neither as a dummy nor as a load unit."""
    same = 0
    for unit in units:
        drawn = (unit.box.width(), unit.box.height())
        if drawn == size:
            same += 1
            continue
        text = f"body {um(drawn[0])} x {um(drawn[1])} um, not {um(size[0])} x {um(size[1])} um"
        unit.problem = f"{unit.problem}; {text}" if unit.problem else text
    return [Result(f"unit size {um(size[0])} x {um(size[1])} um: {same} of {len(units)}", same == len(units))]


def unit_results(units, loads, per_load, dummies):
    counts = {load: sum(unit.name == load for unit in units) for load in loads}
    found = sum(unit.name == DUMMY for unit in units)
    others = len(units) - sum(counts.values()) - found
    text = ", ".join(f"{counts[load]} {load}" for load in loads)
    results = [Result(f"units {len(units)}: {text}, {found} dummies, {others} other",
                      all(counts.values()) and not others)]
    for unit in units:
        if unit.problem:
            results.append(Result(f"unit {where(unit)}: {unit.problem}", False))

    first, second = loads
    results.append(Result(f"unit count {first}={counts[first]} {second}={counts[second]} (parameters {per_load})",
                          counts[first] == counts[second] == per_load))
    results.append(Result(f"dummy count {found} (parameters {dummies})", found == dummies))
    return results


def centroid_results(units, loads):
    points = {}
    for load in loads:
        members = [unit for unit in units if unit.name == load]
        if not members:
            return [Result(f"centroid {load} no unit", False)]
        area = sum(unit.area for unit in members)
        points[load] = (sum(unit.x * unit.area for unit in members) / area,
                        sum(unit.y * unit.area for unit in members) / area)
    first, second = loads
    dx, dy = points[first][0] - points[second][0], points[first][1] - points[second][1]
    ok = abs(dx) <= TOLERANCE_NM + 1e-6 and abs(dy) <= TOLERANCE_NM + 1e-6
    return [Result(f"centroid {first} against {second} dx={um(dx)} dy={um(dy)} um "
                   f"(limit {um(TOLERANCE_NM)} um)", ok)]


def rows_of(units):
    """Units in rows, bottom first, each left to right, clustered by overlapping bodies in y."""
    rows = []
    for unit in sorted(units, key=lambda unit: unit.box.bottom):
        if rows and unit.box.bottom < max(other.box.top for other in rows[-1]):
            rows[-1].append(unit)
        else:
            rows.append([unit])
    return [sorted(row, key=lambda unit: unit.x) for row in rows]


def dummy_results(units):
    results = []
    for index, row in enumerate(rows_of(units), 1):
        y = sum(unit.y for unit in row) / len(row) / 1000
        names = [unit.name or "unnamed" for unit in (row[0], row[-1])]
        results.append(Result(f"dummies row {index} y={y:.3f} um ends {names[0]} {names[1]}",
                              names == [DUMMY, DUMMY]))
    return results


def pitch_results(units):
    """Centre to centre distance in x of neighbouring bodies, alike along each row within one grid step.
    The worst pair is the one farthest from the row's median pitch."""
    results = []
    for index, row in enumerate(rows_of(units), 1):
        y = sum(unit.y for unit in row) / len(row) / 1000
        label = f"pitch row {index} y={y:.3f} um"
        if len(row) < 2:
            results.append(Result(f"{label} one body, no pitch", True))
            continue
        results.append(pitch_result(label, along_x([unit.x for unit in row])))
    return results


def level_results(units):
    """Bottom and top edges of the bodies, alike along each row within one grid step. The worst body is the
    one with an edge farthest from the row's median edge."""
    results = []
    for index, row in enumerate(rows_of(units), 1):
        y = sum(unit.y for unit in row) / len(row) / 1000
        label = f"level row {index} y={y:.3f} um"
        if len(row) < 2:
            results.append(Result(f"{label} one body", True))
            continue
        bottoms = [unit.box.bottom for unit in row]
        tops = [unit.box.top for unit in row]
        ok = all(max(edges) - min(edges) <= TOLERANCE_NM + 1e-6 for edges in (bottoms, tops))
        text = (f"{label} bottoms {um(min(bottoms))} to {um(max(bottoms))} um, tops {um(min(tops))} to "
                f"{um(max(tops))} um over {len(row)} bodies")
        if not ok:
            low, high = statistics.median(bottoms), statistics.median(tops)
            offsets = [(unit.box.bottom - low, unit.box.top - high, unit) for unit in row]
            bottom, top, unit = max(offsets, key=lambda offset: max(abs(offset[0]), abs(offset[1])))
            text += (f", worst {where(unit)}, bottom {bottom / 1000 + 0.0:+.3f} top {top / 1000 + 0.0:+.3f} um "
                     f"from the median")
        results.append(Result(text, ok))
    return results


def enclosure_results(layout, top, units):
    """Units inside a hole of the substrate ring, which the ring check of the MOS cells counts by Activ."""
    import klayout.db as db

    holes = db.Region()
    for polygon in ties(layout, top)["ptap"].each():
        for hole in range(polygon.holes()):
            holes.insert(db.Polygon(list(polygon.each_point_hole(hole))))
    holes.merge()
    inside = sum((db.Region(unit.box) - holes).is_empty() for unit in units)
    return [Result(f"ring encloses {inside} of {len(units)} rppd units", inside == len(units))]


def results(layout, top, params):
    loads = loads_of(params)
    per_load, dummies = whole(params, "units_per_load"), whole(params, "dummies")
    size = size_nm(params, "unit_w_um"), size_nm(params, "unit_l_um")
    units = extract(layout, top)
    if not units:
        raise CheckError(f"{top.name} holds no rppd unit (PolyRes under pSD and SalBlock)")
    sizes = size_results(units, size)
    name_units(units, loads)
    return (unit_results(units, loads, per_load, dummies) + sizes + centroid_results(units, loads)
            + dummy_results(units) + pitch_results(units) + level_results(units)
            + enclosure_results(layout, top, units))

from dataclasses import dataclass

from ovate_cells.layout.common import LAYERS

from .common import CheckError, size_nm, whole
from .layout import TOLERANCE_NM, Result, pitch_result, um

CONDUCTORS = ("MIM", "Vmim", "TopMetal1", "TopVia1", "Metal5")
TEXTS = {"TopMetal1": "TopMetal1.label", "Metal5": "Metal5.label"}


@dataclass
class Unit:
    box: object                 # MIM, dbu
    top: str                    # label reached by the top plate, "" when none
    bottom: str                 # label of the Metal5 under it

    @property
    def x(self):
        return self.box.center().x

    @property
    def y(self):
        return self.box.center().y

    def where(self):
        return f"({um(self.x)}, {um(self.y)}) um"


# EXTRACTION
def units(layout, top):
    """Every MIM shape with the labels its top plate (through Vmim) and its Metal5 reach."""
    import klayout.db as db

    netlist = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
    layers = {name: netlist.make_layer(layout.layer(*LAYERS[name]), name) for name in CONDUCTORS}
    for layer in layers.values():
        netlist.connect(layer)
    for lower, upper in (("MIM", "Vmim"), ("Vmim", "TopMetal1"), ("TopMetal1", "TopVia1"), ("TopVia1", "Metal5")):
        netlist.connect(layers[lower], layers[upper])
    for metal, text in TEXTS.items():
        netlist.connect(layers[metal], netlist.make_text_layer(layout.layer(*LAYERS[text]), text))
    netlist.extract_netlist()

    def label(layer, point):
        net = netlist.probe_net(layers[layer], point)
        return (net.name or "") if net is not None else ""

    found = []
    mims = db.Region(top.begin_shapes_rec(layout.layer(*LAYERS["MIM"]))).merged()
    for polygon in mims.each():
        if not polygon.is_box():
            raise CheckError(f"the MIM shape at {polygon.bbox()} is not a rectangle, so it is no cmim unit")
        box = polygon.bbox()
        found.append(Unit(box=box, top=label("MIM", box.center()), bottom=label("Metal5", box.center())))
    return found


def lines(positions, tolerance):
    """Rows or columns: positions (nm) sorted and split where neighbours lie more than tolerance apart."""
    groups = []
    for value in sorted(set(positions)):
        if groups and value - groups[-1][-1] <= tolerance:
            groups[-1].append(value)
        else:
            groups.append([value])
    return groups


def index(groups, value):
    return next(number for number, group in enumerate(groups) if value in group)


# CHECKS
def pitch_line(axis, pairs):
    """Neighbouring unit centres along one axis, pairs of (pitch, unit, unit) pooled over every row or column."""
    if not pairs:
        return Result(f"pitch in {axis} no neighbouring units", True)
    return pitch_result(f"pitch in {axis}", [(pitch, first.where(), second.where()) for pitch, first, second in pairs])


def results(layout, top, params):
    ports = params.get("ports")
    if not isinstance(ports, list) or len(ports) != 2:
        raise CheckError(f"the parameters of {params.get('cell')} name no top and bottom plate ports")
    wanted, dummy_count = whole(params, "units"), whole(params, "dummies")
    size = size_nm(params, "unit_w_um"), size_nm(params, "unit_l_um")
    top_net, bottom_net = ports

    found = units(layout, top)
    if not found:
        raise CheckError(f"{top.name} holds no MIM shape for a mim_array cell")
    active = [unit for unit in found if unit.top == top_net]
    dummies = [unit for unit in found if unit.top == bottom_net]
    others = [unit for unit in found if unit not in active and unit not in dummies]

    # units and plates
    out = [Result(f"units {len(found)}: {len(active)} on {top_net} (expected {wanted}), {len(dummies)} dummies "
                  f"on {bottom_net} (expected {dummy_count}), {len(others)} other",
                  len(active) == wanted and len(dummies) == dummy_count and not others)]
    for unit in others:
        out.append(Result(f"unit at {unit.where()}: top plate reaches {unit.top or 'no label'}", False))
    grounded = [unit for unit in found if unit.bottom == bottom_net]
    out.append(Result(f"bottom plates {len(grounded)} of {len(found)} on {bottom_net}", len(grounded) == len(found)))
    same = [unit for unit in found if (unit.box.width(), unit.box.height()) == size]
    out.append(Result(f"unit size {um(size[0])} x {um(size[1])} um: {len(same)} of {len(found)}",
                      len(same) == len(found)))

    # centroid of the active units against the centre of the whole array
    array = found[0].box
    for unit in found[1:]:
        array = array + unit.box
    centre = array.center()
    if active:
        area = sum(unit.box.area() for unit in active)
        dx = sum(unit.x * unit.box.area() for unit in active) / area - centre.x
        dy = sum(unit.y * unit.box.area() for unit in active) / area - centre.y
        out.append(Result(f"centroid {top_net} dx={um(dx)} dy={um(dy)} um from the array centre",
                          abs(dx) <= TOLERANCE_NM + 1e-6 and abs(dy) <= TOLERANCE_NM + 1e-6))
    else:
        out.append(Result(f"centroid {top_net} no unit", False))

    # Units are grouped into columns and rows by their centres, so a unit that has slipped by less than
    # half its size stays in its place, and the centroid and the pitch show it.
    columns = lines([unit.x for unit in found], min(unit.box.width() for unit in found) / 2)
    rows = lines([unit.y for unit in found], min(unit.box.height() for unit in found) / 2)
    places = {(index(columns, unit.x), index(rows, unit.y)): unit for unit in found}
    outer = [(column, row) for row in range(len(rows)) for column in range(len(columns))
             if row in (0, len(rows) - 1) or column in (0, len(columns) - 1)]
    held = [place for place in outer if place in places and places[place].top == bottom_net]
    text = f"outer ring of the {len(columns)} x {len(rows)} array: {len(held)} of {len(outer)} places dummy"
    missing = [place for place in outer if place not in places]
    live = [places[place] for place in outer if place in places and place not in held]
    if missing:
        text += f", {len(missing)} empty (column, row {' '.join(f'{c},{r}' for c, r in missing)})"
    if live:
        text += f", {len(live)} not dummy (at {' '.join(unit.where() for unit in live)})"
    out.append(Result(text, len(held) == len(outer) and len(rows) > 2 and len(columns) > 2))

    # pitch along the rows in x and along the columns in y
    along_rows, along_columns = [], []
    for number in range(len(rows)):
        line = sorted((unit for unit in found if index(rows, unit.y) == number), key=lambda unit: unit.x)
        along_rows += [(second.x - first.x, first, second) for first, second in zip(line, line[1:])]
    for number in range(len(columns)):
        line = sorted((unit for unit in found if index(columns, unit.x) == number), key=lambda unit: unit.y)
        along_columns += [(second.y - first.y, first, second) for first, second in zip(line, line[1:])]
    out.append(pitch_line("x", along_rows))
    out.append(pitch_line("y", along_columns))
    return out

import argparse
import importlib
import json
import statistics
import sys
from dataclasses import dataclass
from pathlib import Path

from ovate_cells.checks.common import CheckError, read_gds, report, whole
from ovate_cells.layout.common import GRID, LAYERS

TOLERANCE_NM = GRID * 1000      # one grid step
CONTACT_PITCHES = 2             # longest ring stretch without a contact
PIN_TEXT = ("Metal1.label", "Metal2.label", "Metal3.label")
DUMMY = "DUMMY"

# matched device names (a parameter key or fixed names) and ring holes per kind
# The MOS generators may run substrate ties across their ring or give a bias device a compartment of its
# own, so their hole count is left open. Their rings must still have a hole and enclose every device.
KINDS = {
    "tail_mirror": {"matched": "units", "holes": None},
    "cascode_mirror": {"matched": "units", "holes": None},
    "mos_pair": {"matched": ("D1", "D2"), "holes": None},
    "hbt_pair": {"matched": None, "holes": 2},
    "guard_ring": {"matched": None, "holes": 1},
    # passive arrays have checks of their own; a MIM array on the top metals needs no ring
    "mim_array": {"matched": None, "holes": None, "check": "ovate_cells.checks.mim_array", "ring": False},
    "rppd_load": {"matched": None, "holes": None, "check": "ovate_cells.checks.rppd_load"},
}


@dataclass
class Result:
    text: str
    ok: bool

    def line(self):
        return f"{self.text} {'pass' if self.ok else 'fail'}"


@dataclass
class Device:
    nets: dict                  # terminal (S, G, D, B) -> net cluster id
    labels: dict                # net cluster id -> label, "" when unlabelled
    area: float                 # gate area, nm2
    x: float                    # gate centroid, nm
    y: float
    box: object                 # gate bounding box, dbu
    name: str = ""
    level: int = 0              # series devices between this one and its labelled drain
    problem: str = ""
    body: int = -1              # index of the Activ polygon that holds the gate

    @property
    def diffusion(self):
        return self.nets["S"], self.nets["D"]

    @property
    def dummy(self):
        # The bulk is left out because every device of a row shares its well or substrate.
        return self.nets["S"] == self.nets["G"] == self.nets["D"]


# INPUTS
def load(gds_path, params_path):
    params_path = Path(params_path)
    if not params_path.is_file():
        raise CheckError(f"parameter file {params_path} is missing")
    try:
        params = json.loads(params_path.read_text())
    except (OSError, ValueError) as error:
        raise CheckError(f"cannot read the parameter file {params_path}: {error}") from error
    if not isinstance(params, dict):
        raise CheckError(f"{params_path} does not hold a parameter map")
    if "kind" not in params:
        raise CheckError(f"{params_path} names no kind")
    if params["kind"] not in KINDS:
        raise CheckError(f"{params_path}: no layout check is defined for kind {params['kind']!r} "
                         f"(known are {', '.join(sorted(KINDS))})")

    layout, top = read_gds(gds_path, params.get("cell"))
    top.flatten(-1, True)
    return layout, top, params


def expected_dummies(params):
    """Dummy gates the generator draws, and the sum that gives them, from the cell's parameters."""
    gates = whole(params, "ng_unit")
    if params["kind"] == "tail_mirror":
        dummies = whole(params, "dummies")
        return dummies * gates, f"{dummies} dummies x {gates} gates"
    per_end = whole(params, "dummies_per_end")
    if params["kind"] == "cascode_mirror":
        # the mirror row ends in mirror units and the cascode row in cascode units
        cascode = whole(params, "ng_cascode")
        return 2 * per_end * (gates + cascode), f"2 x {per_end} per end x ({gates} + {cascode}) gates"
    if params["kind"] == "mos_pair":
        return 2 * per_end * gates, f"2 x {per_end} per end x {gates} gates"
    raise CheckError(f"no dummy count is defined for kind {params['kind']!r}")


def matched_names(params):
    matched = KINDS[params["kind"]]["matched"]
    if matched is None or isinstance(matched, tuple):
        return matched
    units = params.get(matched)
    if not isinstance(units, dict) or not units:
        raise CheckError(f"the parameters of {params.get('cell')} have no '{matched}' map of device names")
    return tuple(units)


def region(layout, top, name):
    import klayout.db as db

    return db.Region(top.begin_shapes_rec(layout.layer(*LAYERS[name]))).merged()


def ties(layout, top):
    """Tie Activ by kind: ptap (pSD, no NWell) and ntap (NWell, no pSD), without GatPoly over it."""
    activ, poly, psd, nwell = (region(layout, top, name) for name in ("Activ", "GatPoly", "pSD", "NWell"))
    return {"ptap": ((activ & psd) - nwell - poly).merged(), "ntap": ((activ & nwell) - psd - poly).merged()}


# EXTRACTION
def extract(layout, top):
    """Per-finger MOS devices with their nets, from a flat copy of the cell."""
    import klayout.db as db

    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))

    def drawn(name):
        return l2n.make_layer(layout.layer(*LAYERS[name]), name)

    activ, poly, psd, nwell = drawn("Activ"), drawn("GatPoly"), drawn("pSD"), drawn("NWell")
    cont = drawn("Cont")
    metals = [drawn(name) for name in ("Metal1", "Via1", "Metal2", "Via2", "Metal3")]
    texts = [l2n.make_text_layer(layout.layer(*LAYERS[name]), name) for name in PIN_TEXT]

    # diffusions and ties
    n_active = activ - psd - nwell
    p_active = activ & psd & nwell
    n_gate, p_gate = n_active & poly, p_active & poly
    n_diffusion, p_diffusion = n_active - poly, p_active - poly
    ptap = (activ & psd) - nwell - poly
    ntap = (activ & nwell) - psd - poly
    substrate = db.Region(top.bbox().enlarged(1, 1))
    for name, layer in (("n_gate", n_gate), ("p_gate", p_gate), ("n_diffusion", n_diffusion),
                        ("p_diffusion", p_diffusion), ("ptap", ptap), ("ntap", ntap), ("substrate", substrate)):
        l2n.register(layer, name)

    l2n.extract_devices(db.DeviceExtractorMOS4Transistor("NMOS"),
                        {"SD": n_diffusion, "G": n_gate, "P": poly, "W": substrate})
    l2n.extract_devices(db.DeviceExtractorMOS4Transistor("PMOS"),
                        {"SD": p_diffusion, "G": p_gate, "P": poly, "W": nwell})

    # connectivity
    for layer in (poly, n_diffusion, p_diffusion, ptap, ntap):
        l2n.connect(layer)
        l2n.connect(layer, cont)
    l2n.connect(cont)
    l2n.connect(cont, metals[0])
    for lower, upper in zip(metals, metals[1:]):
        l2n.connect(lower)
        l2n.connect(lower, upper)
    l2n.connect(metals[-1])
    for metal, text in zip(metals[::2], texts):
        l2n.connect(metal, text)
    l2n.connect(nwell)
    l2n.connect(nwell, ntap)
    l2n.connect_global(substrate, "SUBSTRATE")
    l2n.connect_global(ptap, "SUBSTRATE")
    l2n.extract_netlist()

    devices = []
    for circuit in l2n.netlist().each_circuit():
        for device in circuit.each_device():
            devices.append(_device(l2n, device))
    return devices


def _device(l2n, device):
    import klayout.db as db

    device_class = device.device_class()
    nets, labels = {}, {}
    for terminal in ("S", "G", "D", "B"):
        net = device.net_for_terminal(device_class.terminal_id(terminal))
        key = net.cluster_id if net is not None else ("open", device.id(), terminal)
        nets[terminal] = key
        labels[key] = net.name if net is not None and net.name else ""

    gate = db.Region()
    for shapes in l2n.shapes_of_terminal(device.terminal_ref(device_class.terminal_id("G")), db.ICplxTrans()).values():
        gate += shapes
    area, x, y = centroid(gate.merged())
    return Device(nets=nets, labels=labels, area=area, x=x, y=y, box=gate.bbox())


def assign_bodies(devices, activ):
    """Number every device by the Activ polygon (unit) that holds its gate."""
    polygons = list(activ.each())
    for device in devices:
        centre = device.box.center()
        found = [index for index, polygon in enumerate(polygons) if polygon.inside(centre)]
        if not found:
            raise CheckError(f"the gate {where(device)} lies on no device Activ")
        device.body = found[0]


def centroid(shapes):
    """Area (nm2) and area centroid (nm) of a region, holes included."""
    area = moment_x = moment_y = 0.0
    for polygon in shapes.each():
        contours = [list(polygon.each_point_hull())]
        contours += [list(polygon.each_point_hole(hole)) for hole in range(polygon.holes())]
        for index, points in enumerate(contours):
            a = sx = sy = 0.0
            for first, second in zip(points, points[1:] + points[:1]):
                cross = first.x * second.y - second.x * first.y
                a += cross / 2
                sx += (first.x + second.x) * cross / 6
                sy += (first.y + second.y) * cross / 6
            if a < 0:
                a, sx, sy = -a, -sx, -sy
            sign = 1 if index == 0 else -1
            area, moment_x, moment_y = area + sign * a, moment_x + sign * sx, moment_y + sign * sy
    if area <= 0:
        return 0.0, 0.0, 0.0
    return area, moment_x / area, moment_y / area


# NAMES
def name_devices(devices, matched):
    """Name each active device by its drain's label, or by the label its series chain reaches above it."""
    by_net = {}
    for device in devices:
        if device.dummy:
            continue
        for net in set(device.diffusion):
            by_net.setdefault(net, []).append(device)

    for device in devices:
        if device.dummy:
            device.name = DUMMY
            continue
        # KLayout joins the texts of a net that carries several with commas
        shorted = [device.labels[net] for net in device.diffusion
                   if "," in device.labels[net] and set(device.labels[net].split(",")) & set(matched)]
        if shorted:
            device.problem = f"a diffusion net carries several labels ({shorted[0]})"
            continue
        labelled = {device.labels[net] for net in device.diffusion if device.labels[net] in matched}
        if len(labelled) > 1:
            device.problem = f"both diffusions are labelled ({' '.join(sorted(labelled))})"
            continue
        if labelled:
            device.name = labelled.pop()
            continue

        # an unlabelled drain: walk up the series chain, one device per level
        visited = set(device.diffusion)
        frontier = [net for net in device.diffusion if not device.labels[net]]
        level = 0
        while frontier and not device.name and not device.problem:
            level += 1
            found, following = set(), []
            for net in frontier:
                for other in by_net.get(net, []):
                    if other is device or len(set(other.diffusion)) < 2:
                        continue
                    far = other.diffusion[1] if other.diffusion[0] == net else other.diffusion[0]
                    label = other.labels[far]
                    if label in matched:
                        found.add(label)
                    elif not label and far not in visited:
                        visited.add(far)
                        following.append(far)
            if len(found) > 1:
                device.problem = f"its series chain reaches {' and '.join(sorted(found))}"
            elif found:
                device.name, device.level = found.pop(), level
            frontier = following


def where(device):
    return f"at ({device.x / 1000:.3f}, {device.y / 1000:.3f}) um"


# CHECKS
def device_results(devices, matched):
    named = [device for device in devices if device.name in matched]
    dummies = [device for device in devices if device.dummy]
    others = len(devices) - len(named) - len(dummies)
    results = [Result(f"devices {len(devices)}: {len(named)} matched, {len(dummies)} dummies, {others} other",
                      bool(named))]
    for device in devices:
        if device.problem:
            results.append(Result(f"device {where(device)}: {device.problem}", False))
    return results


def centroid_results(devices, matched):
    """Every matched device against every other one of its level, in x and y."""
    results = []
    levels = sorted({device.level for device in devices if device.name in matched})
    for level in levels:
        points = {}
        for name in matched:
            units = [device for device in devices if device.name == name and device.level == level]
            if not units:
                results.append(Result(f"centroid {_group(name, level)} no device", False))
                continue
            area = sum(device.area for device in units)
            points[name] = (sum(device.x * device.area for device in units) / area,
                            sum(device.y * device.area for device in units) / area)
        for name, (x, y) in points.items():
            others = [(other, point) for other, point in points.items() if other != name]
            far_x = max(others, key=lambda item: abs(x - item[1][0]), default=(name, (x, y)))
            far_y = max(others, key=lambda item: abs(y - item[1][1]), default=(name, (x, y)))
            dx, dy = x - far_x[1][0], y - far_y[1][1]
            text = f"centroid {_group(name, level)} dx={um(dx)} dy={um(dy)} um"
            off = [other for other, offset in ((far_x[0], dx), (far_y[0], dy)) if abs(offset) > TOLERANCE_NM + 1e-6]
            if off:
                text += f" against {' and '.join(sorted(set(off)))}"
            results.append(Result(text, not off))
    return results


def um(value_nm):
    return f"{round(value_nm / 1000, 3) + 0.0:.3f}"


def _group(name, level):
    return name if level == 0 else f"{name} level {level}"


def rows_of(devices, barriers):
    """Devices in rows, bottom first, each left to right: clustered by overlapping gate spans in y, and
    split where tie Activ (a ring bar) lies between two neighbours."""
    import klayout.db as db

    clusters = []
    for device in sorted(devices, key=lambda device: device.box.bottom):
        if clusters and device.box.bottom < max(other.box.top for other in clusters[-1]):
            clusters[-1].append(device)
        else:
            clusters.append([device])

    rows = []
    for cluster in clusters:
        cluster.sort(key=lambda device: device.x)
        parts = [[cluster[0]]]
        for left, right in zip(cluster, cluster[1:]):
            between = db.Box(left.box.right, max(left.box.bottom, right.box.bottom),
                             right.box.left, min(left.box.top, right.box.top))
            if between.width() > 0 and not (barriers & db.Region(between)).is_empty():
                parts.append([])
            parts[-1].append(right)
        rows.append(parts)
    return rows


def units_of(row):
    """Devices of one row part grouped by their Activ polygon, left to right."""
    units = {}
    for device in row:
        units.setdefault(device.body, []).append(device)
    return sorted(units.values(), key=lambda unit: min(device.x for device in unit))


def checked_parts(rows, matched):
    """Row index, label, mean y (um) and devices of every row part with a matched device or a dummy. A part
    that holds neither (a lone bias device in a compartment of its own) is not checked."""
    for index, parts in enumerate(rows, 1):
        for number, row in enumerate(parts, 1):
            if any(device.dummy or device.name in matched for device in row):
                label = f"row {index}" if len(parts) == 1 else f"row {index}.{number}"
                yield index, label, sum(device.y for device in row) / len(row) / 1000, row


def dummy_results(rows, matched, array_rows, depth):
    """Dummy units, depth deep, at both ends of every row with matched devices, and whole dummy rows, depth
    deep, at the top and bottom of an array."""
    results = []
    for index, label, y, row in checked_parts(rows, matched):
        if array_rows > 1 and (index <= depth or index > len(rows) - depth):
            active = [device for device in row if not device.dummy]
            results.append(Result(f"dummies {label} y={y:.3f} um {len(row) - len(active)} of {len(row)} "
                                  f"devices dummy", not active))
            continue

        # the first device from the outside that is not a dummy names each end
        units = units_of(row)
        names = []
        for end in (units[:depth], units[::-1][:depth]):
            active = [device for unit in end for device in unit if not device.dummy]
            names.append((active[0].name or "unnamed") if active else DUMMY)
        results.append(Result(f"dummies {label} y={y:.3f} um ends {names[0]} {names[1]}",
                              names == [DUMMY, DUMMY]))
    if array_rows > 1:
        expected = array_rows + 2 * depth
        results.append(Result(f"dummies {len(rows)} rows for a {array_rows}-row array (expected {expected})",
                              len(rows) == expected))
    return results


def count_result(devices, expected, sum_text):
    found = sum(device.dummy for device in devices)
    return Result(f"dummies {found} devices (expected {sum_text} = {expected})", found == expected)


def pitch_result(label, pairs):
    """Steps between neighbouring units, each (step in nm, from, to) with the two places as text, alike
    within one grid step (widest less narrowest). The worst step is the first one farthest from the median."""
    steps = [step for step, _, _ in pairs]
    middle = statistics.median(steps)

    # Centroids carry float noise, so steps that agree to 1e-6 nm tie and the first of them is taken.
    far = max(abs(step - middle) for step in steps)
    step, start, end = next(pair for pair in pairs if abs(pair[0] - middle) >= far - 1e-6)
    ok = max(steps) - min(steps) <= TOLERANCE_NM + 1e-6
    text = f"{label} {um(min(steps))} to {um(max(steps))} um over {len(pairs)} pairs"
    if not ok:
        text += f", worst {um(step)} um from {start} to {end} (median {um(middle)} um)"
    return Result(text, ok)


def along_x(positions):
    """Neighbouring positions in x (nm, in order) as steps for pitch_result."""
    return [(right - left, f"x={um(left)}", f"x={um(right)} um") for left, right in zip(positions, positions[1:])]


def pitch_results(rows, matched):
    """Gate centroid of every unit against its neighbours along each row part that the dummy check reads."""
    results = []
    for _, label, y, row in checked_parts(rows, matched):
        units = units_of(row)
        if len(units) < 2:
            results.append(Result(f"pitch {label} y={y:.3f} um one unit, no pitch", True))
            continue
        centres = [sum(device.x * device.area for device in unit) / sum(device.area for device in unit)
                   for unit in units]
        results.append(pitch_result(f"pitch {label} y={y:.3f} um", along_x(centres)))
    return results


def contact_pitch_um():
    from ovate_cells.layout import rings

    try:
        return rings.rules()["cont_pitch"]
    except SystemExit as error:
        raise CheckError("the kit's contact rules (Cnt_a, Cnt_b) cannot be read") from error


def ring_results(layout, top, params):
    import klayout.db as db

    holes = KINDS[params["kind"]]["holes"]
    expected = f"expected 1 and {holes}" if holes else "expected 1 and at least 1"
    metal1, cont = region(layout, top, "Metal1"), region(layout, top, "Cont")
    tie = ties(layout, top)
    limit = CONTACT_PITCHES * contact_pitch_um()

    groups = []
    for kind, shapes in tie.items():
        for group in _overlapping(list(shapes.each())):
            groups.append((kind, db.Region(group).merged()))
    groups.sort(key=lambda item: (item[1].bbox().bottom, item[1].bbox().left))
    if not groups:
        return [Result("rings 0 found", False)]

    results = []
    wanted = params.get("ring") if params["kind"] == "guard_ring" else None
    enclosed = db.Region()
    for index, (kind, ring) in enumerate(groups, 1):
        name = f"ring {index} {kind}"
        count, found = ring.count(), sum(polygon.holes() for polygon in ring.each())
        closed = found == holes if holes else found >= 1
        results.append(Result(f"{name} Activ polygons={count} holes={found} ({expected})", count == 1 and closed))
        if wanted and kind != wanted:
            results.append(Result(f"{name} is not the {wanted} ring the parameters ask for", False))
        for polygon in ring.each():
            for hole in range(polygon.holes()):
                enclosed.insert(db.Polygon(list(polygon.each_point_hole(hole))))

        metal = (metal1 & ring).merged()
        count, found_metal = metal.count(), sum(polygon.holes() for polygon in metal.each())
        results.append(Result(f"{name} Metal1 polygons={count} holes={found_metal} (expected 1 and {found})",
                              count == 1 and found_metal == found and closed))

        gap = longest_gap(ring, cont & ring)
        results.append(Result(f"{name} contacts longest gap={gap:.3f} um (limit {limit:.3f} um)",
                              gap <= limit + 1e-6))

    # every other Activ (MOS diffusion, the HBT's own) inside a hole
    devices = (region(layout, top, "Activ") - tie["ptap"] - tie["ntap"]).merged()
    inside = devices.inside(enclosed.merged()).count()
    results.append(Result(f"rings enclose {inside} of {devices.count()} device Activ shapes",
                          inside == devices.count()))
    return results


def _overlapping(polygons):
    """Polygons grouped where their bounding boxes overlap, so a ring cut into pieces stays one group."""
    groups = []
    for polygon in polygons:
        box = polygon.bbox()
        joined = [group for group in groups if any(box.overlaps(other.bbox()) for other in group)]
        merged = [polygon] + [member for group in joined for member in group]
        groups = [group for group in groups if group not in joined] + [merged]
    return groups


def longest_gap(ring, contacts):
    """Longest stretch (um) of a Manhattan ring without a contact, along the centre lines of its bars.

    The ring is split into horizontal and vertical bars. Each bar has a centre line that ends at the
    middle of the bar it meets, and each contact casts a shadow across the bar that holds it. What is
    left of the lines falls into pieces between the shadows. An uncovered junction of three bars joins
    three stretches into one piece, which errs on the long side.
    """
    import klayout.db as db

    if ring.is_empty():
        return 0.0
    perimeter = sum(polygon.perimeter() for polygon in ring.each())
    opening = max(1, int(2 * ring.area() / perimeter) + 1)      # the mean bar width

    # horizontal bars survive an opening in x, vertical ones one in y
    horizontal = (ring.sized(-opening, 0, 2).sized(opening, 0, 2) & ring).merged()
    vertical = (ring.sized(0, -opening, 2).sized(0, opening, 2) & ring).merged()
    junctions = [polygon.bbox() for polygon in (horizontal & vertical).merged().each()]

    # A shadow cuts only the lines of its own direction, so a contact in a junction square covers
    # each line where the contact actually sits on it.
    uncovered = db.Region()
    for bars, along_x in ((horizontal, True), (vertical, False)):
        lines, shadows = db.Region(), db.Region()
        for polygon in bars.each():
            bar = polygon.bbox()
            lines.insert(_centre_line(bar, junctions, along_x))
            stretch = (0, bar.height()) if along_x else (bar.width(), 0)
            shadows += (contacts & db.Region(bar)).sized(*stretch, 2) & db.Region(bar)
        uncovered += lines.merged() - shadows
    pieces = uncovered.merged()
    return max((polygon.area() / 2 for polygon in pieces.each()), default=0.0) / 1000


def _centre_line(bar, junctions, along_x):
    """A 2 nm wide line along the middle of a bar, from the centre of the junction at either end."""
    import klayout.db as db

    inside = [box for box in junctions if bar.contains(box.center())]
    if along_x:
        start = next((box.center().x for box in inside if box.left == bar.left), bar.left)
        stop = next((box.center().x for box in inside if box.right == bar.right), bar.right)
        middle = bar.center().y
        return db.Box(start, middle - 1, stop, middle + 1)
    start = next((box.center().y for box in inside if box.bottom == bar.bottom), bar.bottom)
    stop = next((box.center().y for box in inside if box.top == bar.top), bar.top)
    middle = bar.center().x
    return db.Box(middle - 1, start, middle + 1, stop)


# RUN
def check(gds_path, params_path):
    layout, top, params = load(gds_path, params_path)
    matched = matched_names(params)
    array_rows = whole(params, "rows", default=1)

    results = []
    own = KINDS[params["kind"]].get("check")
    if own:
        try:
            module = importlib.import_module(own)
        except ImportError as error:
            raise CheckError(f"the {params['kind']} check {own} cannot be loaded: {error}") from error
        results += module.results(layout, top, params)
    elif matched is not None:
        depth = whole(params, "dummies_per_end")
        dummies = expected_dummies(params)
        devices = extract(layout, top)
        if not devices:
            raise CheckError(f"{gds_path} holds no MOS device for a {params['kind']} cell")
        tie = ties(layout, top)
        assign_bodies(devices, (region(layout, top, "Activ") - tie["ptap"] - tie["ntap"]).merged())
        name_devices(devices, matched)
        rows = rows_of(devices, tie["ptap"] + tie["ntap"])
        results += device_results(devices, matched)
        results += centroid_results(devices, matched)
        results += dummy_results(rows, matched, array_rows, depth)
        results.append(count_result(devices, *dummies))
        results += pitch_results(rows, matched)
    if KINDS[params["kind"]].get("ring", True):
        results += ring_results(layout, top, params)
    return results


def main(argv=None):
    parser = argparse.ArgumentParser(description="centroid, dummy and guard-ring checks of one drawn cell")
    parser.add_argument("gds")
    parser.add_argument("params")
    args = parser.parse_args(argv)
    try:
        results = check(args.gds, args.params)
    except CheckError as error:
        sys.stderr.write(f"ERROR: layout check: {error}\n")
        return 2
    return report("layout check", results, f"checks fail on {args.gds}")


if __name__ == "__main__":
    sys.exit(main())

import json
import os
import sys

GRID = 0.005  # um

# name: (layer, datatype)
LAYERS = {
    "Activ": (1, 0),
    "GatPoly": (5, 0),
    "Cont": (6, 0),
    "Metal1": (8, 0),
    "Metal1.pin": (8, 2),
    "Metal1.label": (8, 25),
    "Metal2": (10, 0),
    "Metal2.pin": (10, 2),
    "Metal2.label": (10, 25),
    "Metal3": (30, 0),
    "Metal3.pin": (30, 2),
    "Metal3.label": (30, 25),
    "pSD": (14, 0),
    "Via1": (19, 0),
    "Via2": (29, 0),
    "NWell": (31, 0),
    "Substrate": (40, 0),
    "Metal5": (67, 0),
    "Metal5.label": (67, 25),
    "MIM": (36, 0),
    "Vmim": (129, 0),
    "TopVia1": (125, 0),
    "TopMetal1": (126, 0),
    "TopMetal1.label": (126, 25),
}

# MOS ROW GEOMETRY (um, y = 0 at the bottom of the units' Activ)
STRIP_WIDTH = 0.29          # source and drain Metal1, one Via1 wide
STRAP_MAX = 1.0             # Metal2 drain strap
UNIT_GAP = 0.6
RAIL_TOP = -0.4             # source rail
RAIL_HEIGHT = 1.0
DRAIN_BOTTOM = -0.05        # keeps M1.d area on a 0.3 um finger
DUMMY_BAR = (-0.8, -0.13)   # below a unit's Activ
DUMMY_CONTACTS = (-0.8, -0.45)
GATE_BAR = (0.13, 0.53)     # above a unit's Activ
GATE_BUS = (0.22, 0.82)     # above a unit's Activ
RING_WIDTH = 0.62
RING_SIDE_GAP = 0.8
RING_TOP_GAP = 0.6
TRACK_WIDTH = 0.8
TRACK_SPACE = 0.4
TRACK_GAP = 0.5
TRACK_OVERHANG = 0.6

# via/contact: size, space, space in arrays larger than n x n (n, space), enclosure used here
VIA_RULES = {
    "Cont": dict(size=0.16, space=0.18, big=(4, 0.20), enc=0.07),
    "Via1": dict(size=0.19, space=0.22, big=(3, 0.29), enc=0.05),
    "Via2": dict(size=0.19, space=0.22, big=(3, 0.29), enc=0.05),
}


def fail(msg):
    """Stop the generator with a clear message and a non-zero exit status."""
    sys.stderr.write("ERROR: %s\n" % msg)
    sys.stderr.flush()
    sys.exit(1)


# GENERATOR SCRIPTS
TECH_JSON = ("ihp-sg13g2", "libs.tech", "klayout", "python", "sg13g2_pycell_lib", "sg13g2_tech.json")


def kit_rules(kind, names):
    """Values of the kit's PCell rule table by name, as the table gives them."""
    path = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), *TECH_JSON)
    try:
        with open(path) as handle:
            tech = json.load(handle)["techParams"]
        return {name: float(tech[name]) for name in names}
    except (OSError, ValueError, KeyError) as error:
        fail(f"{kind}: cannot read the kit's rules from {path}: {error}")


def script_arguments(kind, scope):
    """The -rd params and out values of a generator run under klayout -zz -r."""
    if "params" not in scope or "out" not in scope:
        fail(f"{kind}: give -rd params=CELL.json -rd out=CELL.gds")
    return scope["params"], scope["out"]


def read_params(kind, path, check_params):
    """A cell's parameter map, stopping with the file and the case named if it cannot be drawn."""
    try:
        with open(path) as handle:
            params = json.load(handle)
    except (OSError, ValueError) as error:
        fail(f"{kind}: cannot read {path}: {error}")
    if not isinstance(params, dict):
        fail(f"{kind}: {path} does not hold a parameter map")
    problems = check_params(params)
    if problems:
        fail(f"{kind}: {path}: case '{params.get('cell', '?')}': {'; '.join(problems)}")
    return params


def write_layout(layout, top, out_path, summary):
    """Write the GDS and print the cell's arrangement, size and area."""
    os.makedirs(os.path.dirname(os.path.abspath(out_path)), exist_ok=True)
    layout.write(out_path)
    box = top.dbbox()
    print(f"{top.name}: {summary}; {box.width():.2f} x {box.height():.2f} um, {box.width() * box.height():.1f} um2")


def snap(v):
    """um -> integer nm on the 5 nm grid."""
    return int(round(v / GRID)) * 5


def layer(cell, name):
    ln, dt = LAYERS[name]
    return cell.layout().layer(ln, dt)


def rect(cell, name, x0, y0, x1, y1):
    """Draw one box (um) on layer `name`; returns the pya.Box in dbu (1 nm)."""
    import pya
    b = pya.Box(snap(min(x0, x1)), snap(min(y0, y1)), snap(max(x0, x1)), snap(max(y0, y1)))
    if b.width() > 0 and b.height() > 0:
        cell.shapes(layer(cell, name)).insert(b)
    return b


def _fit(length, size, space):
    """Number of cuts of `size` with `space` that fit in `length` (um)."""
    n = int((length + space + 1e-9) // (size + space))
    return max(n, 0)


def via_array(cell, via, x0, y0, x1, y1, enc=None):
    """Fill the box (um, the metal overlap) with cuts of `via`, leaving `enc` on
    every side, centred.  Returns the number of cuts (0 if none fits)."""
    r = VIA_RULES[via]
    e = r["enc"] if enc is None else enc
    size = r["size"]
    w = abs(x1 - x0) - 2 * e
    h = abs(y1 - y0) - 2 * e
    sx = sy = r["space"]
    nx, ny = _fit(w, size, sx), _fit(h, size, sy)
    nbig, sbig = r["big"]
    if nx > nbig and ny > nbig:
        # the wider spacing is needed in one direction only
        sy = sbig
        ny = _fit(h, size, sy)
    if nx < 1 or ny < 1:
        return 0
    cx, cy = (x0 + x1) / 2.0, (y0 + y1) / 2.0
    px, py = size + sx, size + sy
    # keep the array on the 5 nm grid: snap the first cut's corner
    fx = cx - (nx * size + (nx - 1) * sx) / 2.0
    fy = cy - (ny * size + (ny - 1) * sy) / 2.0
    fx = snap(fx) * 1e-3
    fy = snap(fy) * 1e-3
    for i in range(nx):
        for j in range(ny):
            xa = fx + i * px
            ya = fy + j * py
            rect(cell, via, xa, ya, xa + size, ya + size)
    return nx * ny


def label(cell, metal, text, x, y, size=0.2):
    """Port text on the label layer (x/25) of `metal` ("Metal1", "Metal2", "Metal3")."""
    import pya
    t = pya.Text(text, pya.Trans(snap(x), snap(y)))
    t.size = snap(size)
    cell.shapes(layer(cell, metal + ".label")).insert(t)


_LIB = None


def sg13_library():
    """Register and return the kit's SG13_dev PCell library."""
    global _LIB
    import pya
    if _LIB is not None:
        return _LIB
    lib = pya.Library.library_by_name("SG13_dev")
    if lib is None:
        root = os.environ.get("PDK_ROOT", "/opt/pdk")
        kdir = os.path.join(root, "ihp-sg13g2", "libs.tech", "klayout", "python")
        for p in (kdir, os.path.join(kdir, "pycell4klayout-api", "source", "python")):
            if p not in sys.path:
                sys.path.append(p)
        import sg13g2_pycell_lib  # noqa: F401  (registers SG13_dev)
        lib = pya.Library.library_by_name("SG13_dev")
    if lib is None:
        fail("the SG13_dev PCell library could not be loaded from $PDK_ROOT")
    _LIB = lib
    return lib


def pcell(layout, name, params):
    """A (library proxy) cell of the kit PCell `name` with the given parameters."""
    sg13_library()
    c = layout.create_cell(name, "SG13_dev", params)
    if c is None:
        fail("PCell %s not found in SG13_dev" % name)
    return c


def um_str(v):
    """A PCell length string: 12.0 -> '12u', 0.5 -> '0.5u'."""
    s = ("%.4f" % v).rstrip("0").rstrip(".")
    return s + "u"


def mos_unit_geometry(cell):
    """Activ box, Metal1 strip centres and GatPoly fingers of a MOS PCell, in um."""
    import pya

    def boxes(name):
        region = pya.Region(cell.begin_shapes_rec(layer(cell, name))).merged()
        return sorted((polygon.bbox().to_dtype(cell.layout().dbu) for polygon in region.each()),
                      key=lambda box: box.left)

    activ = boxes("Activ")
    strips = [(box.left + box.right) / 2 for box in boxes("Metal1")]
    fingers = [(box.left, box.right) for box in boxes("GatPoly")]
    return activ, strips, fingers

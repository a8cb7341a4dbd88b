import os
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))))
from ovate_cells.kit import passive_problems  # noqa: E402

MODEL = "cap_cmim"
ACTIVE = "ACTIVE"
DUMMY = "DUMMY"
ROWS = 2                    # every unit of the comb touches its spine only with two rows

RULE_NAMES = ("Mim_b", "Mim_c", "Mim_e", "Mim_f", "Mim_g", "TM1_a", "TM1_b", "TV1_a", "TV1_b", "TV1_d")


def fail(message):
    from ovate_cells.layout import common

    common.fail("mim_array: " + message)


# KIT RULES
_RULES = None


def rules():
    """The MIM, TopVia1 and TopMetal1 rules from the kit's own table, in nm (areas in um2)."""
    global _RULES
    if _RULES is None:
        from ovate_cells.layout import common

        values = common.kit_rules("mim_array", RULE_NAMES)
        _RULES = {name: value if name in ("Mim_f", "Mim_g") else nm(value) for name, value in values.items()}
    return _RULES


def nm(value_um):
    return int(round(value_um * 1000))


def grid_up(value_nm, grid=5):
    return -(-value_nm // grid) * grid


# ARRANGEMENT
def arrangement(units, rows=ROWS):
    """Slot of every unit, one list per row from the bottom: the active block with a ring of dummies.

    The active units fill a full block, so their centroid is the array's centre in x and y.
    """
    if isinstance(rows, bool) or not isinstance(rows, int) or rows != ROWS:
        raise ValueError(f"rows = {rows!r}: the top-plate comb reaches every unit alike only with {ROWS} rows")
    if isinstance(units, bool) or not isinstance(units, int) or units < rows:
        raise ValueError(f"units = {units!r} must be a whole number of at least {rows}")
    if units % rows:
        raise ValueError(f"{units} units do not fill {rows} rows, so the active block cannot be common-centroid")
    columns = units // rows
    ring = [DUMMY] * (columns + 2)
    return [ring] + [[DUMMY] + [ACTIVE] * columns + [DUMMY] for _ in range(rows)] + [ring]


def spacing(w_nm, l_nm, plate, rule):
    """TopMetal1 pad overhang past the MIM and unit pitch, in x and y, in nm.

    Each unit carries a TopMetal1 pad centred on its MIM, at least TM1.a wide and covering the
    PCell's own TopMetal1 (plate, a box). Pads of different nets sit TM1.b apart, and the same pitch
    is used everywhere so every unit sees the same neighbours.
    """
    overhangs, steps = [], []
    for side, low, high in ((w_nm, plate.left, plate.right), (l_nm, plate.bottom, plate.top)):
        overhang = grid_up(max(0, -(-(rule["TM1_a"] - side) // 2), -low, high - side))
        overhangs.append(overhang)
        steps.append(side + max(rule["Mim_b"], rule["TM1_b"] + 2 * overhang))
    return overhangs[0], overhangs[1], steps[0], steps[1]


# PARAMETERS
def check_params(params):
    """Problems that stop the layout, as a list of sentences."""
    missing = [key for key in ("cell", "model", "unit_w_um", "unit_l_um", "units", "rows", "ports")
               if key not in params]
    if missing:
        return [f"missing {', '.join(missing)}"]

    problems = []
    if not isinstance(params["cell"], str) or not params["cell"]:
        problems.append("cell must be a name")
    if params["model"] != MODEL:
        problems.append(f"model {params['model']!r} is not drawn, only {MODEL}")
    ports = params["ports"]
    if not isinstance(ports, list) or len(ports) != 2 or len(set(ports)) != 2 or \
            not all(isinstance(port, str) and port for port in ports):
        problems.append("ports must name the top plate and the bottom plate, in this order")
    try:
        arrangement(params["units"], params["rows"])
    except ValueError as error:
        problems.append(str(error))

    w_um, l_um = params["unit_w_um"], params["unit_l_um"]
    size = passive_problems(MODEL, w_um, l_um)
    if size:
        return problems + size
    area = w_um * l_um
    rule = rules()
    if area < rule["Mim_f"] - 1e-9:
        problems.append(f"unit area {w_um:g} x {l_um:g} = {area:.6g} um2 is under the {rule['Mim_f']:g} um2 "
                        f"of one MIM device (MIM.f)")
    if area > rule["Mim_g"] + 1e-9:
        problems.append(f"unit area {w_um:g} x {l_um:g} = {area:.6g} um2 is over the {rule['Mim_g']:g} um2 "
                        f"of one MIM device (MIM.g)")
    return problems


# DRAWING
def cut_array(cell, layer, box, size, space):
    """Square cuts centred in a box (nm), on the 5 nm grid; returns their number."""
    import pya

    counts = [(length + space) // (size + space) for length in (box.width(), box.height())]
    if min(counts) < 1:
        return 0
    starts = []
    for start, length, count in ((box.left, box.width(), counts[0]), (box.bottom, box.height(), counts[1])):
        margin = (length - count * size - (count - 1) * space) // 2
        starts.append(start + margin // 5 * 5)
    for column in range(counts[0]):
        for row in range(counts[1]):
            x = starts[0] + column * (size + space)
            y = starts[1] + row * (size + space)
            cell.shapes(layer).insert(pya.Box(x, y, x + size, y + size))
    return counts[0] * counts[1]


def build(params):
    import pya
    from ovate_cells.layout import common

    rule = rules()
    w, l = nm(params["unit_w_um"]), nm(params["unit_l_um"])
    grid = arrangement(params["units"], params["rows"])
    top_net, bottom_net = params["ports"]
    rows, columns = len(grid), len(grid[0])

    layout = pya.Layout()
    layout.dbu = 0.001
    layout.technology_name = "sg13g2"
    top = layout.create_cell(params["cell"])
    unit = common.pcell(layout, "cmim", {"w": common.um_str(w / 1000), "l": common.um_str(l / 1000)})
    drawn = pya.Region(unit.begin_shapes_rec(common.layer(unit, "MIM"))).merged()
    if drawn.count() != 1 or drawn.bbox() != pya.Box(0, 0, w, l):
        fail(f"the cmim PCell drew MIM {drawn.bbox()} for a {w / 1000:g} x {l / 1000:g} um unit")
    plate = pya.Region(unit.begin_shapes_rec(common.layer(unit, "TopMetal1"))).bbox()
    over_x, over_y, step_x, step_y = spacing(w, l, plate, rule)

    def mim(column, row):
        return pya.Box(column * step_x, row * step_y, column * step_x + w, row * step_y + l)

    def pad(column, row):
        return mim(column, row).enlarged(over_x, over_y)

    # UNITS
    for row in range(rows):
        for column in range(columns):
            top.insert(pya.CellInstArray(unit.cell_index(), pya.Trans(column * step_x, row * step_y)))

    # BOTTOM PLATE
    # One Metal5 sheet under every unit, because every bottom plate and every dummy is on the bottom net.
    extent = mim(0, 0) + mim(columns - 1, rows - 1)
    top.shapes(common.layer(top, "Metal5")).insert(extent.enlarged(rule["Mim_c"], rule["Mim_c"]))

    # TOP PLATE COMB
    # A pad over each active column and a spine between the two rows, so every unit meets the spine
    # along one full edge and the comb is symmetric about both axes. The spine reaches MIM.e into each
    # row, because MIM.e also flags a TopMetal1 edge that ends on the corner of a MIM in line with it.
    comb = pya.Region()
    for column in range(1, columns - 1):
        comb.insert(pad(column, 1) + pad(column, ROWS))
    comb.insert(pya.Box(pad(1, 1).left, mim(1, 1).top - rule["Mim_e"], pad(columns - 2, ROWS).right,
                        mim(1, ROWS).bottom + rule["Mim_e"]))
    top.shapes(common.layer(top, "TopMetal1")).insert(comb.merged())

    # DUMMY FRAME
    # The dummies' top plates share one TopMetal1 frame, tied down to the Metal5 sheet in the gaps
    # between neighbouring dummies, clear of every MIM by MIM.b.
    block = (pad(1, 1) + pad(columns - 2, ROWS)).enlarged(step_x - w - 2 * over_x, step_y - l - 2 * over_y)
    frame = pya.Region(pad(0, 0) + pad(columns - 1, rows - 1)) - pya.Region(block)
    top.shapes(common.layer(top, "TopMetal1")).insert(frame)
    via = common.layer(top, "TopVia1")
    for row in range(rows):
        for column in range(columns):
            if grid[row][column] != DUMMY:
                continue
            gaps = []
            if column + 1 < columns and grid[row][column + 1] == DUMMY:
                gaps.append(pya.Box(mim(column, row).right + rule["Mim_b"], pad(column, row).bottom + rule["TV1_d"],
                                    mim(column + 1, row).left - rule["Mim_b"], pad(column, row).top - rule["TV1_d"]))
            if row + 1 < rows and grid[row + 1][column] == DUMMY:
                gaps.append(pya.Box(pad(column, row).left + rule["TV1_d"], mim(column, row).top + rule["Mim_b"],
                                    pad(column, row).right - rule["TV1_d"], mim(column, row + 1).bottom - rule["Mim_b"]))
            for gap in gaps:
                if not cut_array(top, via, gap, rule["TV1_a"], rule["TV1_b"]):
                    fail(f"no TopVia1 fits between the dummies at column {column}, row {row}")

    # PORT LABELS
    # The top plate's port is the middle of the spine. The dummy frame closes TopMetal1 around the comb,
    # so a parent cell reaches it from TopMetal2 through TopVia2.
    centre = extent.center()
    common.label(top, "TopMetal1", top_net, centre.x / 1000, centre.y / 1000)
    common.label(top, "TopMetal1", bottom_net, mim(0, 0).center().x / 1000, centre.y / 1000)
    return layout, top, grid


def main(params_path, out_path):
    from ovate_cells.layout import common

    params = common.read_params("mim_array", params_path, check_params)
    layout, top, grid = build(params)
    dummies = sum(row.count(DUMMY) for row in grid)
    common.write_layout(layout, top, out_path,
                        f"{params['units']} units in {len(grid) - 2} rows, {dummies} dummies around them")


if __name__ == "__main__":
    from ovate_cells.layout import common

    main(*common.script_arguments("mim_array", globals()))

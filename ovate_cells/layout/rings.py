from . import common

KINDS = ("ptap", "ntap")
RULE_NAMES = ("Cnt_a", "Cnt_b", "Cnt_c", "pSD_c1", "NW_e")


# KIT RULES
_RULES = None


def rules():
    """The ring's dimensions from the kit's own rule table, in um."""
    global _RULES
    if _RULES is None:
        values = common.kit_rules("rings", RULE_NAMES)
        _RULES = {
            "cont": values["Cnt_a"],
            "cont_space": values["Cnt_b"],
            "cont_pitch": values["Cnt_a"] + values["Cnt_b"],
            "cont_enclosure": values["Cnt_c"],          # Activ around Cont
            "psd_enclosure": values["pSD_c1"],          # pSD around a p+ tie
            "well_enclosure": values["NW_e"],           # NWell around an n+ tie
            # one row of contacts with its Activ enclosure, on the layout grid
            "width_min": common.snap(values["Cnt_a"] + 2 * values["Cnt_c"]) * 1e-3,
        }
    return _RULES


# GEOMETRY
def _box(box):
    x0, y0, x1, y1 = (float(value) for value in box)
    if not (x1 > x0 and y1 > y0):
        common.fail(f"rings: enclosed box {box} has no area")
    return x0, y0, x1, y1


def ring_region(holes, width):
    """The ring around one box, or around a row of boxes side by side, as a pya.Region (dbu).

    Boxes in a row must share their bottom and top and leave exactly the ring's width between
    neighbours, so the bar between them is part of the ring and each box is one hole.
    """
    import pya

    holes = sorted((_box(box) for box in holes), key=lambda box: box[0])
    if not holes:
        common.fail("rings: no enclosed box")
    for left, right in zip(holes, holes[1:]):
        if abs(left[1] - right[1]) > 1e-6 or abs(left[3] - right[3]) > 1e-6:
            common.fail("rings: boxes in a row must share their bottom and top")
        if abs(right[0] - left[2] - width) > 1e-6:
            common.fail(f"rings: neighbouring boxes must be {width:g} um apart, the ring's width")
    x0, y0 = holes[0][0] - width, holes[0][1] - width
    x1, y1 = holes[-1][2] + width, holes[-1][3] + width
    outer = pya.Region(pya.Box(common.snap(x0), common.snap(y0), common.snap(x1), common.snap(y1)))
    inner = pya.Region()
    for hx0, hy0, hx1, hy1 in holes:
        inner.insert(pya.Box(common.snap(hx0), common.snap(hy0), common.snap(hx1), common.snap(hy1)))
    return outer - inner, (x0, y0, x1, y1), holes


def _contacts(cell, outer, holes, width):
    x0, y0, x1, y1 = outer
    # rows along the bottom and top over the full length, columns between them
    common.via_array(cell, "Cont", x0, y0, x1, y0 + width)
    common.via_array(cell, "Cont", x0, y1 - width, x1, y1)
    columns = [x0] + [hole[2] for hole in holes]
    for left in columns:
        common.via_array(cell, "Cont", left, y0 + width, left + width, y1 - width)


def _check_width(width):
    limits = rules()
    if width is None:
        return limits["width_min"]
    if width < limits["width_min"] - 1e-9:
        common.fail(f"rings: width {width:g} um is under {limits['width_min']:g} um, one contact row with its enclosure")
    return width


def ptap_ring(cell, holes, width=None):
    """A closed substrate ring (Activ, pSD, contacts, Metal1) around the boxes; returns its outer box."""
    width = _check_width(width)
    region, outer, holes = ring_region(holes, width)
    enclosure = common.snap(rules()["psd_enclosure"])
    cell.shapes(common.layer(cell, "Activ")).insert(region)
    cell.shapes(common.layer(cell, "Metal1")).insert(region)
    cell.shapes(common.layer(cell, "pSD")).insert(region.sized(enclosure))
    _contacts(cell, outer, holes, width)
    return outer


def ntap_ring(cell, holes, width=None):
    """A closed n-well ring (Activ in NWell, contacts, Metal1) around the boxes, with the NWell over the
    ring and everything inside it; returns its outer box."""
    import pya

    width = _check_width(width)
    region, outer, holes = ring_region(holes, width)
    enclosure = common.snap(rules()["well_enclosure"])
    cell.shapes(common.layer(cell, "Activ")).insert(region)
    cell.shapes(common.layer(cell, "Metal1")).insert(region)
    x0, y0, x1, y1 = outer
    well = pya.Box(common.snap(x0), common.snap(y0), common.snap(x1), common.snap(y1)).enlarged(enclosure, enclosure)
    cell.shapes(common.layer(cell, "NWell")).insert(well)
    _contacts(cell, outer, holes, width)
    return outer


def ring(cell, kind, holes, width=None):
    if kind not in KINDS:
        common.fail(f"rings: kind {kind!r} is not one of {', '.join(KINDS)}")
    return (ptap_ring if kind == "ptap" else ntap_ring)(cell, holes, width)

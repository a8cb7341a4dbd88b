import os
import sys

import pya

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))))
from ovate_cells.layout import common, rings  # noqa: E402
from ovate_cells.kit import NPN_LE_UM, NPN_WE_UM, npn_problems  # noqa: E402

PORT_ROLES = ("C1", "C2", "B1", "B2", "E", "VSS")

# LAYERS
METAL1_PIN = common.LAYERS["Metal1.pin"]
METAL1_LABEL = common.LAYERS["Metal1.label"]
VIA1 = common.LAYERS["Via1"]
METAL2 = common.LAYERS["Metal2"]
METAL2_PIN = common.LAYERS["Metal2.pin"]
METAL2_LABEL = common.LAYERS["Metal2.label"]

# RULES (nm)
VIA1_SIZE = common.snap(common.VIA_RULES["Via1"]["size"])
VIA1_SPACE = common.snap(common.VIA_RULES["Via1"]["space"])
VIA1_ENDCAP = common.snap(common.VIA_RULES["Via1"]["enc"])
STUB_WIDTH = 2 * VIA1_SIZE + VIA1_SPACE + 2 * VIA1_ENDCAP

# PCELL GEOMETRY (nm, device frame)
# The PCell draws its own Activ/pSD ring around each device, 0.5 um wide and
# without contacts. The two rings are made to share their inner side and then
# carry the VSS contacts, so the pair needs no separate tie ring.
RING_WIDTH = 500
RING_OUTER_X = 3150
RING_OUTER_BOTTOM = -3130
RING_OUTER_TOP = 3580
PSD_OUTER_BOTTOM = -3330
PSD_OUTER_TOP = 3780
FINGER_STEP = 1850


def fail(message):
    common.fail("hbt_pair: " + message)


def snap(value_nm):
    return common.snap(value_nm * 1e-3)


def check_params(params):
    """Problems that stop the layout, as a list of sentences."""
    missing = [key for key in ("cell", "model", "nx", "ports") if key not in params]
    if missing:
        return [f"has no {', '.join(missing)}"]
    problems = []
    if params["model"] != "npn13G2":
        problems.append(f"model {params['model']!r} is not npn13G2")
    problems += npn_problems(params["nx"], params.get("le_um", NPN_LE_UM), params.get("we_um", NPN_WE_UM))
    ports = params["ports"]
    if not isinstance(ports, list) or len(ports) != len(PORT_ROLES):
        problems.append(f"ports must name {' '.join(PORT_ROLES)} in this order")
    return problems


def pin_boxes(cell, layout):
    metal1_pins = [shape.bbox() for shape in cell.shapes(layout.layer(*METAL1_PIN)).each()]
    metal2_pins = [shape.bbox() for shape in cell.shapes(layout.layer(*METAL2_PIN)).each()]
    if len(metal1_pins) != 2 or len(metal2_pins) != 1:
        fail("npn13G2 PCell pins not as expected")
    metal1_pins.sort(key=lambda box: box.bottom)
    return {"B": metal1_pins[0], "C": metal1_pins[1], "E": metal2_pins[0]}


def via1_pair(shapes, center_x, bottom, top):
    y = snap((bottom + top) / 2 - VIA1_SIZE / 2)
    for offset in (-VIA1_SPACE // 2 - VIA1_SIZE, VIA1_SPACE // 2):
        x = snap(center_x + offset)
        shapes.insert(pya.Box(x, y, x + VIA1_SIZE, y + VIA1_SIZE))


def label(shapes, text, x, y):
    shapes.insert(pya.Text(text, pya.Trans(pya.Trans.R0, x, y)))


def build(params):
    nx = params["nx"]
    names = dict(zip(PORT_ROLES, params["ports"]))

    layout = pya.Layout()
    layout.technology_name = "sg13g2"
    layout.dbu = 0.001
    top = layout.create_cell(params["cell"])

    device = common.pcell(layout, "npn13G2", {
        "Nx": nx,
        "le": common.um_str(NPN_LE_UM),
        "we": common.um_str(NPN_WE_UM),
    })
    pins = pin_boxes(device, layout)
    span = FINGER_STEP * (nx - 1)

    # DEVICE PLACEMENT
    # Q2 sits right of the axis as drawn, Q1 is its M90 image, and the offset
    # lays the two PCell rings on top of each other along the axis.
    offset = RING_OUTER_X - RING_WIDTH // 2
    placements = {
        "1": pya.Trans(pya.Trans.M90, -offset, 0),
        "2": pya.Trans(pya.Trans.R0, offset, 0),
    }
    for trans in placements.values():
        top.insert(pya.CellInstArray(device.cell_index(), trans))

    via1 = top.shapes(layout.layer(*VIA1))
    metal2 = top.shapes(layout.layer(*METAL2))
    metal1_label = top.shapes(layout.layer(*METAL1_LABEL))
    metal2_label = top.shapes(layout.layer(*METAL2_LABEL))

    outer_x = offset + span + RING_OUTER_X

    # SUBSTRATE RING
    # one hole for each device, the bar between them on the axis
    bottom, top_edge = (RING_OUTER_BOTTOM + RING_WIDTH) / 1000, (RING_OUTER_TOP - RING_WIDTH) / 1000
    holes = [(-(outer_x - RING_WIDTH) / 1000, bottom, -RING_WIDTH / 2000, top_edge),
             (RING_WIDTH / 2000, bottom, (outer_x - RING_WIDTH) / 1000, top_edge)]
    rings.ptap_ring(top, holes, RING_WIDTH / 1000)
    label(metal1_label, names["VSS"], 0, RING_OUTER_BOTTOM + RING_WIDTH // 2)

    # EMITTER BAR
    emitter = pins["E"].transformed(placements["2"])
    metal2.insert(pya.Box(-emitter.left, emitter.bottom, emitter.left, emitter.top))
    label(metal2_label, names["E"], 0, emitter.center().y)

    # COLLECTOR AND BASE STUBS
    # Each stub starts at the edge of its Metal1 bar that faces the emitter bar,
    # which leaves 0.235 um of Metal2 space there against 0.21 um for M2.b.
    stub_x = offset + span // 2
    for side, sign in (("1", -1), ("2", 1)):
        center_x = sign * stub_x
        half = STUB_WIDTH // 2

        collector = pins["C"].transformed(placements[side])
        metal2.insert(pya.Box(center_x - half, collector.bottom, center_x + half, PSD_OUTER_TOP))
        via1_pair(via1, center_x, collector.bottom, collector.top)
        label(metal2_label, names["C" + side], center_x, PSD_OUTER_TOP - half)

        base = pins["B"].transformed(placements[side])
        metal2.insert(pya.Box(center_x - half, PSD_OUTER_BOTTOM, center_x + half, base.top))
        via1_pair(via1, center_x, base.bottom, base.top)
        label(metal2_label, names["B" + side], center_x, PSD_OUTER_BOTTOM + half)

    return layout, top


def main(params_path, out_path):
    params = common.read_params("hbt_pair", params_path, check_params)
    layout, top = build(params)
    common.write_layout(layout, top, out_path, f"npn13G2 pair, Nx {params['nx']}")


main(*common.script_arguments("hbt_pair", globals()))

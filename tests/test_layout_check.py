import json
import os
import subprocess
import sys

import pytest

from conftest import FAULTS, ROOT, patched_tree
from ovate_cells.cells.cases import load_cases
from ovate_cells.checks.layout import check
from ovate_cells.layout.common import LAYERS

KLAYOUT_ENV = dict(os.environ, KLAYOUT_PATH=f"{os.environ['PDK_ROOT']}/ihp-sg13g2/libs.tech/klayout")
CASES = ROOT / "tests" / "cases" / "primitives"

# SYNTHETIC GEOMETRY (nm)
PITCH = 2000                # unit pitch in x and y
RING_WIDTH = 620
RING_MARGIN = 1000
CONTACT, CONTACT_SPACE, CONTACT_ENCLOSURE = 160, 180, 70
LIMIT_NM = 2 * (CONTACT + CONTACT_SPACE)


class Drawing:
    """A flat cell drawn with the layers the check reads."""

    def __init__(self, name="synthetic"):
        import klayout.db as db

        self.db = db
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.cell = self.layout.create_cell(name)

    def box(self, layer, x0, y0, x1, y1):
        self.cell.shapes(self.layout.layer(*LAYERS[layer])).insert(self.db.Box(x0, y0, x1, y1))

    def region(self, layer, region):
        self.cell.shapes(self.layout.layer(*LAYERS[layer])).insert(region)

    def text(self, layer, text, x, y):
        self.cell.shapes(self.layout.layer(*LAYERS[layer])).insert(self.db.Text(text, self.db.Trans(x, y)))

    def contact(self, x, y):
        self.box("Cont", x, y, x + CONTACT, y + CONTACT)

    def unit(self, x, y, drain, source="VSS"):
        """One nmos finger, 1 um x 1 um, with its drain labelled; drain None draws a shorted dummy."""
        self.box("Activ", x, y, x + 1000, y + 1000)
        self.box("GatPoly", x + 400, y - 200, x + 600, y + 1400)
        self.contact(x + 100, y + 420)
        self.contact(x + 740, y + 420)
        self.contact(x + 420, y + 1180)
        if drain is None:
            self.box("Metal1", x + 60, y + 380, x + 940, y + 1380)
            return
        self.box("Metal1", x + 60, y + 380, x + 300, y + 620)
        self.box("Metal1", x + 700, y + 380, x + 940, y + 620)
        self.box("Metal1", x + 380, y + 1140, x + 620, y + 1380)
        if source:
            self.text("Metal1.label", source, x + 180, y + 500)
        if drain:
            self.text("Metal1.label", drain, x + 820, y + 500)

    def two_gate_unit(self, x, y, drain, source="VSS", spread=600):
        """One nmos unit of two fingers spread nm apart, its drain between them; drain None draws a dummy."""
        width = 1000 + spread
        self.box("Activ", x, y, x + width, y + 1000)
        for gate in (x + 400, x + 400 + spread):
            self.box("GatPoly", gate, y - 200, gate + 200, y + 1400)
        self.box("GatPoly", x + 400, y + 1200, x + 600 + spread, y + 1400)
        middle = x + 500 + spread // 2
        for contact in (x + 100, middle - CONTACT // 2, x + width - 100 - CONTACT):
            self.contact(contact, y + 420)
        self.contact(middle - CONTACT // 2, y + 1220)
        if drain is None:
            self.box("Metal1", x + 60, y + 380, x + width - 60, y + 1380)
            return
        self.box("Metal1", x + 60, y + 380, x + 300, y + 620)
        self.box("Metal1", x + width - 300, y + 380, x + width - 60, y + 620)
        self.box("Metal1", middle - 120, y + 380, middle + 120, y + 620)
        self.box("Metal1", middle - 120, y + 1180, middle + 120, y + 1420)
        self.text("Metal1.label", source, x + 180, y + 500)
        self.text("Metal1.label", source, x + width - 180, y + 500)
        self.text("Metal1.label", drain, middle, y + 500)

    def ring(self, x0, y0, x1, y1, cut=0, contact_gap=None, top_gap=None, bar=None, metal_cut=0):
        """A ptap ring with the box (x0, y0, x1, y1) as its hole.

        cut opens the right side over that many nm, metal_cut its Metal1 only; contact_gap and top_gap
        leave one stretch of the bottom or top row that long without a contact; bar adds a vertical bar
        of the ring's width from that x, which makes an eight of two holes.
        """
        db = self.db
        width = RING_WIDTH
        outer = db.Box(x0 - width, y0 - width, x1 + width, y1 + width)
        ring = db.Region(outer) - db.Region(db.Box(x0, y0, x1, y1))
        if bar is not None:
            ring += db.Region(db.Box(bar, y0, bar + width, y1))
        middle = (y0 + y1) // 2
        cut_box = db.Region(db.Box(x1, middle, x1 + width, middle + (cut or metal_cut)))
        self.region("Activ", ring - cut_box if cut else ring)
        self.region("Metal1", ring - cut_box if cut or metal_cut else ring)
        self.region("pSD", ring.sized(30))

        inset = (width - CONTACT) // 2
        for x in self.row(outer.left, outer.right, contact_gap):
            self.contact(x, outer.bottom + inset)
        for x in self.row(outer.left, outer.right, top_gap):
            self.contact(x, outer.top - inset - CONTACT)
        for y in self.row(y0, y1):
            self.contact(outer.left + inset, y)
            self.contact(x1 + inset, y)
            if bar is not None:
                self.contact(bar + inset, y)

    @staticmethod
    def row(start, stop, gap=None):
        """Contact positions from start to stop at the contact pitch, with one gap of `gap` nm near the middle."""
        positions = []
        x = start + CONTACT_ENCLOSURE
        middle = (start + stop) // 2
        while x + CONTACT <= stop - CONTACT_ENCLOSURE:
            positions.append(x)
            if gap is not None and x < middle <= x + CONTACT + CONTACT_SPACE:
                x += CONTACT + gap
                gap = None
            else:
                x += CONTACT + CONTACT_SPACE
        return positions

    def write(self, folder, params):
        folder.mkdir(parents=True, exist_ok=True)
        gds, json_file = folder / "cell.gds", folder / "cell.json"
        self.layout.write(str(gds))
        json_file.write_text(json.dumps(dict(params, cell=self.cell.name)))
        return gds, json_file


def grid(drawing, placement, shifts=None):
    """Units at (column, row) unit pitches, {net or None: [(column, row), ...]}; shifts moves a net's units."""
    shifts = shifts or {}
    columns = [column for places in placement.values() for column, _ in places]
    rows = [row for places in placement.values() for _, row in places]
    for net, places in placement.items():
        dx, dy = shifts.get(net, (0, 0))
        for column, row in places:
            drawing.unit(column * PITCH + dx, row * PITCH + dy, net)
    return (min(columns) * PITCH - RING_MARGIN, min(rows) * PITCH - RING_MARGIN,
            max(columns) * PITCH + 1000 + RING_MARGIN, max(rows) * PITCH + 1000 + RING_MARGIN)


# D A B B A D in one row
ROW = {None: [(0, 0), (5, 0)], "IREF": [(1, 0), (4, 0)], "OUT1": [(2, 0), (3, 0)]}
MIRROR = {"kind": "tail_mirror", "units": {"IREF": 2, "OUT1": 2}, "ports": ["IREF", "OUT1", "VSS"], "ng_unit": 1,
          "dummies_per_end": 1, "dummies": 2}


def run_check(drawing, tmp_path, params=MIRROR):
    gds, json_file = drawing.write(tmp_path, params)
    return {result.text: result.ok for result in check(gds, json_file)}


def line(results, start):
    found = [(text, ok) for text, ok in results.items() if text.startswith(start)]
    assert len(found) == 1, f"no single line starts with {start!r} in {list(results)}"
    return found[0]


def row_drawing(shifts=None, **ring):
    drawing = Drawing()
    hole = grid(drawing, ROW, shifts)
    drawing.ring(*hole, **ring)
    return drawing


# CENTROIDS
def test_symmetric_row_passes(tmp_path):
    results = run_check(row_drawing(), tmp_path)
    assert all(results.values()), results
    assert line(results, "centroid IREF") == ("centroid IREF dx=0.000 dy=0.000 um", True)
    assert line(results, "devices") == ("devices 6: 4 matched, 2 dummies, 0 other", True)


# A shift moves every unit of one device, so its centroid moves by exactly that much.
@pytest.mark.parametrize("shifts, ok", [
    ({"IREF": (5, 0)}, True),
    ({"OUT1": (5, 0)}, True),
    ({"IREF": (-5, 0)}, True),
    ({"IREF": (10, 0)}, False),
    ({"OUT1": (10, 0)}, False),
    ({"IREF": (-10, 0)}, False),
    ({"IREF": (5, 0), "OUT1": (-5, 0)}, False),
    ({"IREF": (-5, 0), "OUT1": (5, 0)}, False),
    ({"IREF": (0, 5)}, True),
    ({"OUT1": (0, -5)}, True),
    ({"IREF": (0, 10)}, False),
    ({"OUT1": (0, 10)}, False),
    ({"IREF": (0, -10)}, False),
    ({"IREF": (0, 5), "OUT1": (0, -5)}, False),
    ({"IREF": (0, -5), "OUT1": (0, 5)}, False),
], ids=["iref_+x1", "out1_+x1", "iref_-x1", "iref_+x2", "out1_+x2", "iref_-x2", "iref_+x1_out1_-x1",
        "iref_-x1_out1_+x1", "iref_+y1", "out1_-y1", "iref_+y2", "out1_+y2", "iref_-y2", "iref_+y1_out1_-y1",
        "iref_-y1_out1_+y1"])
def test_centroid_one_grid_step(shifts, ok, tmp_path):
    results = run_check(row_drawing(shifts), tmp_path)
    iref = [shifts.get("IREF", (0, 0))[axis] - shifts.get("OUT1", (0, 0))[axis] for axis in (0, 1)]
    text, passed = line(results, "centroid IREF")
    assert text.startswith(f"centroid IREF dx={iref[0] / 1000 + 0.0:.3f} dy={iref[1] / 1000 + 0.0:.3f} um")
    assert passed is ok
    assert line(results, "centroid OUT1")[1] is ok
    # a net moved along the row moves its units off the unit pitch, and the steps then differ by up to twice
    # the move
    centres = sorted(column * PITCH + shifts.get(net, (0, 0))[0] for net, places in ROW.items()
                     for column, _ in places)
    steps = [right - left for left, right in zip(centres, centres[1:])]
    assert line(results, "pitch row 1")[1] is (max(steps) - min(steps) <= 5)
    assert all(passed for text, passed in results.items() if not text.startswith(("centroid", "pitch")))


# D A B C C B A D, with unequal shifts of B and C in both orders
ROW3 = {None: [(0, 0), (7, 0)], "IREF": [(1, 0), (6, 0)], "OUT1": [(2, 0), (5, 0)], "OUT2": [(3, 0), (4, 0)]}
MIRROR3 = dict(MIRROR, units={"IREF": 2, "OUT1": 2, "OUT2": 2}, ports=["IREF", "OUT1", "OUT2", "VSS"])


@pytest.mark.parametrize("shifts, worst, partner", [
    ({"OUT1": (5, 0), "OUT2": (10, 0)}, "dx=-0.010 dy=0.000", "OUT2"),
    ({"OUT1": (10, 0), "OUT2": (5, 0)}, "dx=-0.010 dy=0.000", "OUT1"),
    ({"OUT1": (0, -5), "OUT2": (0, -10)}, "dx=0.000 dy=0.010", "OUT2"),
    ({"OUT1": (0, -10), "OUT2": (0, -5)}, "dx=0.000 dy=0.010", "OUT1"),
], ids=["x_5_10", "x_10_5", "y_5_10", "y_10_5"])
def test_centroid_reports_the_worst_pair(shifts, worst, partner, tmp_path):
    drawing = Drawing()
    drawing.ring(*grid(drawing, ROW3, shifts))
    results = run_check(drawing, tmp_path, MIRROR3)
    assert line(results, "centroid IREF") == (f"centroid IREF {worst} um against {partner}", False)


def centroid_of(places):
    return (sum(column for column, _ in places) / len(places) * PITCH / 1000,
            sum(row for _, row in places) / len(places) * PITCH / 1000)


# 2 x 2 placements at unit pitches, drawn one pitch in from a frame of dummies
ABBA = {"A": [(0, 0), (1, 1)], "B": [(1, 0), (0, 1)]}
COLUMNS = {"A": [(0, 0), (0, 1)], "B": [(1, 0), (1, 1)]}
FRAME = [(column, row) for row in range(4) for column in range(4) if row in (0, 3) or column in (0, 3)]
ARRAY = dict(MIRROR, units={"A": 2, "B": 2}, rows=2, ports=["A", "B", "VSS"], dummies=len(FRAME))


def array_drawing(placement, frame=FRAME):
    inside = {net: [(column + 1, row + 1) for column, row in places] for net, places in placement.items()}
    drawing = Drawing()
    hole = grid(drawing, {None: frame, **inside})
    drawing.ring(*hole)
    return drawing


# Centroids in pitches: ABBA puts A and B both at (0.5, 0.5), so A - B = (0, 0). The columns put A at
# (0, 0.5) and B at (1, 0.5), so A - B = (-1, 0) pitches, -2 um in x.
@pytest.mark.parametrize("placement, by_hand", [(ABBA, (0.0, 0.0)), (COLUMNS, (-2.0, 0.0))],
                         ids=["abba", "columns"])
def test_centroid_hand_calculation(placement, by_hand, tmp_path):
    (ax, ay), (bx, by) = centroid_of(placement["A"]), centroid_of(placement["B"])
    assert (ax - bx, ay - by) == by_hand

    results = run_check(array_drawing(placement), tmp_path, ARRAY)
    text, ok = line(results, "centroid A")
    assert text.startswith(f"centroid A dx={by_hand[0] + 0.0:.3f} dy={by_hand[1] + 0.0:.3f} um")
    assert line(results, "centroid B")[0].startswith(f"centroid B dx={-by_hand[0] + 0.0:.3f} "
                                                     f"dy={-by_hand[1] + 0.0:.3f} um")
    assert ok is (by_hand == (0.0, 0.0))
    assert all(passed for text, passed in results.items() if not text.startswith("centroid"))


# DUMMIES
@pytest.mark.parametrize("dummy, ends", [(0, "DUMMY IREF"), (5, "IREF DUMMY")], ids=["right_missing", "left_missing"])
def test_row_without_end_dummy_fails(dummy, ends, tmp_path):
    drawing = Drawing()
    hole = grid(drawing, {None: [(dummy, 0)], "IREF": [(1, 0), (4, 0)], "OUT1": [(2, 0), (3, 0)]})
    drawing.ring(*hole)
    results = run_check(drawing, tmp_path)
    assert line(results, "dummies row 1") == (f"dummies row 1 y=0.500 um ends {ends}", False)


def test_array_with_active_unit_in_top_row_fails(tmp_path):
    frame = [place for place in FRAME if place != (1, 3)]
    drawing = Drawing()
    hole = grid(drawing, {None: frame, "A": [(1, 1), (2, 2), (1, 3)], "B": [(2, 1), (1, 2)]})
    drawing.ring(*hole)
    results = run_check(drawing, tmp_path, ARRAY)
    assert line(results, "dummies row 4") == ("dummies row 4 y=6.500 um 3 of 4 devices dummy", False)
    assert line(results, "dummies row 1")[1]


def test_array_with_active_unit_in_bottom_row_fails(tmp_path):
    frame = [place for place in FRAME if place != (1, 0)]
    drawing = Drawing()
    hole = grid(drawing, {None: frame, "A": [(1, 1), (2, 2), (1, 0)], "B": [(2, 1), (1, 2)]})
    drawing.ring(*hole)
    results = run_check(drawing, tmp_path, ARRAY)
    assert line(results, "dummies row 1") == ("dummies row 1 y=0.500 um 3 of 4 devices dummy", False)
    assert line(results, "dummies row 4")[1]


def two_rows():
    drawing = Drawing()
    hole = grid(drawing, {None: [(0, 0), (3, 0), (0, 1), (3, 1)], "A": [(1, 0), (2, 1)], "B": [(2, 0), (1, 1)]})
    drawing.ring(*hole)
    return drawing


@pytest.mark.parametrize("drawing, changes, text, ok", [
    (lambda: array_drawing(ABBA), {}, "dummies 4 rows for a 2-row array (expected 4)", True),
    (two_rows, {"dummies": 4}, "dummies 2 rows for a 2-row array (expected 4)", False),
    (lambda: array_drawing(ABBA), {"rows": 3}, "dummies 4 rows for a 3-row array (expected 5)", False),
    (lambda: array_drawing(ABBA), {"dummies_per_end": 2}, "dummies 4 rows for a 2-row array (expected 6)", False),
], ids=["frame", "no_dummy_rows", "one_row_more", "two_deep"])
def test_array_row_count(drawing, changes, text, ok, tmp_path):
    results = run_check(drawing(), tmp_path, dict(ARRAY, **changes))
    assert [(found, passed) for found, passed in results.items() if " rows for a " in found] == [(text, ok)]


def test_array_with_a_row_too_many_fails(tmp_path):
    # a fifth row of dummies on top, inside the same ring, fails on the row count alone
    frame = FRAME + [(column, 4) for column in range(4)]
    results = run_check(array_drawing(ABBA, frame), tmp_path, dict(ARRAY, dummies=len(frame)))
    assert [text for text, ok in results.items() if not ok] == ["dummies 5 rows for a 2-row array (expected 4)"]
    assert count_line(results) == ("dummies 16 devices (expected 16 dummies x 1 gates = 16)", True)


# D D A B B A D D against D A D B B D A D, which keeps every centroid, the count and the pitch
@pytest.mark.parametrize("dummies, ends", [
    ([(0, 0), (1, 0), (6, 0), (7, 0)], "DUMMY DUMMY"),
    ([(0, 0), (2, 0), (5, 0), (7, 0)], "IREF IREF"),
], ids=["two_deep", "inner_swapped"])
def test_row_ends_two_dummies_deep(dummies, ends, tmp_path):
    active = sorted({(column, 0) for column in range(8)} - set(dummies))
    drawing = Drawing()
    drawing.ring(*grid(drawing, {None: dummies, "IREF": [active[0], active[-1]], "OUT1": active[1:-1]}))
    results = run_check(drawing, tmp_path, dict(MIRROR, dummies_per_end=2, dummies=4))
    assert line(results, "dummies row 1") == (f"dummies row 1 y=0.500 um ends {ends}", ends == "DUMMY DUMMY")
    assert all(ok for text, ok in results.items() if not text.startswith("dummies row 1"))


def test_array_dummy_rows_two_deep(tmp_path):
    frame = [(column, row) for row in range(6) for column in range(6) if row in (0, 1, 4, 5) or column in (0, 1, 4, 5)]
    placement = {"A": [(2, 2), (3, 3)], "B": [(3, 2), (2, 3)]}
    params = dict(ARRAY, dummies_per_end=2, dummies=len(frame))
    drawing = Drawing()
    drawing.ring(*grid(drawing, {None: frame, **placement}))
    results = run_check(drawing, tmp_path, params)
    assert all(results.values()), results
    assert line(results, "dummies row 2") == ("dummies row 2 y=2.500 um 6 of 6 devices dummy", True)

    # an A unit in place of a dummy of the second row, where a one-deep reading looks only at the row ends
    frame.remove((2, 1))
    placement["A"].append((2, 1))
    drawing = Drawing()
    drawing.ring(*grid(drawing, {None: frame, **placement}))
    results = run_check(drawing, tmp_path / "moved", params)
    assert line(results, "dummies row 2") == ("dummies row 2 y=2.500 um 5 of 6 devices dummy", False)


def test_array_rows_from_parameters(tmp_path):
    # the same drawing read as a one-row cell asks only for dummies at the row ends
    results = run_check(array_drawing(ABBA), tmp_path, dict(ARRAY, rows=1))
    assert line(results, "dummies row 1") == ("dummies row 1 y=0.500 um ends DUMMY DUMMY", True)


def test_row_ends_at_a_ring_bar(tmp_path):
    # a bias device alone in the second hole of an eight, level with the row but outside it
    drawing = Drawing()
    grid(drawing, ROW)
    drawing.unit(7 * PITCH, 0, "BIAS")
    drawing.ring(-RING_MARGIN, -RING_MARGIN, 8 * PITCH + RING_MARGIN, 1000 + RING_MARGIN, bar=12000)
    results = run_check(drawing, tmp_path)
    assert line(results, "dummies row 1") == ("dummies row 1.1 y=0.500 um ends DUMMY DUMMY", True)
    assert line(results, "devices") == ("devices 7: 4 matched, 2 dummies, 1 other", True)
    # the bias device two pitches away is not part of the row's pitch
    assert line(results, "pitch row 1") == ("pitch row 1.1 y=0.500 um 2.000 to 2.000 um over 5 pairs", True)
    assert all(results.values()), results


def test_drain_with_two_labels_fails(tmp_path):
    drawing = row_drawing()
    drawing.text("Metal1.label", "OUT9", 2 * PITCH + 820, 500)
    results = run_check(drawing, tmp_path)
    failed = [text for text, ok in results.items() if not ok]
    assert "device at (4.500, 0.500) um: a diffusion net carries several labels (OUT1,OUT9)" in failed, failed


# DUMMY COUNT
def count_line(results):
    found = [(text, ok) for text, ok in results.items() if " devices (expected " in text]
    assert len(found) == 1, f"no single dummy count in {list(results)}"
    return found[0]


@pytest.mark.parametrize("frame, text, failed", [
    (FRAME, "dummies 12 devices (expected 12 dummies x 1 gates = 12)", []),
    ([place for place in FRAME if place != (2, 3)], "dummies 11 devices (expected 12 dummies x 1 gates = 12)",
     ["dummies 11", "pitch row 4"]),
    ([place for place in FRAME if place != (3, 3)], "dummies 11 devices (expected 12 dummies x 1 gates = 12)",
     ["dummies 11"]),
    (FRAME + [(4, 0)], "dummies 13 devices (expected 12 dummies x 1 gates = 12)", ["dummies 13"]),
], ids=["frame", "middle_missing", "corner_missing", "one_added"])
def test_dummy_count_from_parameters(frame, text, failed, tmp_path):
    results = run_check(array_drawing(ABBA, frame), tmp_path, ARRAY)
    assert count_line(results) == (text, not failed)
    lines = [found for found, ok in results.items() if not ok]
    assert len(lines) == len(failed) and all(any(found.startswith(start) for found in lines) for start in failed), lines


def test_dummy_added_to_a_row_fails_on_count_alone(tmp_path):
    drawing = Drawing()
    drawing.ring(*grid(drawing, {**ROW, None: [(0, 0), (5, 0), (6, 0)]}))
    results = run_check(drawing, tmp_path)
    assert [text for text, ok in results.items() if not ok] == ["dummies 3 devices (expected 2 dummies x 1 gates = 2)"]


@pytest.mark.parametrize("kind, changes, text", [
    ("cascode_mirror", {"ng_unit": 3, "ng_cascode": 2, "dummies_per_end": 2}, "2 x 2 per end x (3 + 2) gates = 20"),
    ("mos_pair", {"ng_unit": 3, "dummies_per_end": 2}, "2 x 2 per end x 3 gates = 12"),
    ("tail_mirror", {"ng_unit": 3, "dummies": 7}, "7 dummies x 3 gates = 21"),
], ids=["cascode_mirror", "mos_pair", "tail_mirror"])
def test_dummy_count_by_kind(kind, changes, text, tmp_path):
    # The two-device row holds 2 dummies, so each sum below fails and shows how the kind counts them.
    params = dict(MIRROR, kind=kind, **{"ng_cascode": 1, **changes})
    results = run_check(row_drawing(), tmp_path, params)
    assert count_line(results) == (f"dummies 2 devices (expected {text})", False)


# PITCH (units 2 um apart, so a move of 1 um leaves them apart)
SPACED = 3000


def spaced_row(moves):
    """ROW at the SPACED pitch, with {column: dx} moving single units."""
    drawing = Drawing()
    for net, places in ROW.items():
        for column, _ in places:
            drawing.unit(column * SPACED + moves.get(column, 0), 0, net)
    drawing.ring(-RING_MARGIN, -RING_MARGIN, 5 * SPACED + 1000 + RING_MARGIN, 1000 + RING_MARGIN)
    return drawing


@pytest.mark.parametrize("moves, text", [
    ({}, "3.000 to 3.000 um over 5 pairs"),
    ({5: -5}, "2.995 to 3.000 um over 5 pairs"),
    ({5: -6}, "2.994 to 3.000 um over 5 pairs, worst 2.994 um from x=12.500 to x=15.494 um (median 3.000 um)"),
    ({5: -1000}, "2.000 to 3.000 um over 5 pairs, worst 2.000 um from x=12.500 to x=14.500 um (median 3.000 um)"),
    ({0: 500, 5: -1000}, "2.000 to 3.000 um over 5 pairs, worst 2.000 um from x=12.500 to x=14.500 um "
                         "(median 3.000 um)"),
    ({0: 1000, 5: -500}, "2.000 to 3.000 um over 5 pairs, worst 2.000 um from x=1.500 to x=3.500 um "
                         "(median 3.000 um)"),
], ids=["even", "dummy_1_step", "dummy_past_1_step", "dummy_1um", "smaller_first", "larger_first"])
def test_dummy_moved_along_the_row(moves, text, tmp_path):
    results = run_check(spaced_row(moves), tmp_path)
    ok = "worst" not in text
    assert line(results, "pitch row 1") == (f"pitch row 1 y=0.500 um {text}", ok)
    # dummies carry no centroid, so the pitch alone sees them move
    assert all(passed for line_text, passed in results.items() if not line_text.startswith("pitch"))


def test_unit_moved_along_the_row(tmp_path):
    results = run_check(spaced_row({1: 1000}), tmp_path)
    assert line(results, "pitch row 1") == ("pitch row 1 y=0.500 um 2.000 to 4.000 um over 5 pairs, worst 4.000 um "
                                            "from x=0.500 to x=4.500 um (median 3.000 um)", False)


def test_pitch_of_units_with_two_gates(tmp_path):
    # the unit centres step 3 um, while the gates alternate 0.6 and 2.4 um apart
    drawing = Drawing()
    for net, places in ROW.items():
        for column, _ in places:
            drawing.two_gate_unit(column * SPACED, 0, net)
    drawing.ring(-RING_MARGIN, -RING_MARGIN, 5 * SPACED + 1600 + RING_MARGIN, 1000 + RING_MARGIN)
    results = run_check(drawing, tmp_path, dict(MIRROR, ng_unit=2))
    assert all(results.values()), results
    assert line(results, "devices") == ("devices 12: 8 matched, 4 dummies, 0 other", True)
    assert line(results, "pitch row 1") == ("pitch row 1 y=0.500 um 3.000 to 3.000 um over 5 pairs", True)
    assert count_line(results) == ("dummies 4 devices (expected 2 dummies x 2 gates = 4)", True)

    # a unit whose second gate sits 1 um further right steps off the pitch by half that
    drawing = Drawing()
    for net, places in ROW.items():
        for column, _ in places:
            drawing.two_gate_unit(column * SPACED, 0, net, spread=1600 if column == 2 else 600)
    drawing.ring(-RING_MARGIN, -RING_MARGIN, 5 * SPACED + 2600 + RING_MARGIN, 1000 + RING_MARGIN)
    results = run_check(drawing, tmp_path / "spread", dict(MIRROR, ng_unit=2))
    assert line(results, "pitch row 1") == ("pitch row 1 y=0.500 um 2.500 to 3.500 um over 5 pairs, worst 3.500 um "
                                            "from x=3.800 to x=7.300 um (median 3.000 um)", False)


# NAMES THROUGH A CASCODE
def test_lower_unit_takes_the_name_above_it(tmp_path):
    drawing = Drawing()
    lower = {None: [(0, 0), (5, 0)], "": [(1, 0), (2, 0), (3, 0), (4, 0)]}
    grid(drawing, lower)
    # the upper row sits 0.64 um right so each upper source lies over the lower drain below it
    names = {1: "IREF", 2: "OUT1", 3: "OUT1", 4: "IREF"}
    for column in range(6):
        drawing.unit(column * PITCH + 640, PITCH, names.get(column), source="" if column in names else None)
        if column in names:
            drawing.box("Metal1", column * PITCH + 700, 380, column * PITCH + 940, PITCH + 620)
    drawing.ring(-RING_MARGIN, -RING_MARGIN, 5 * PITCH + 1640 + RING_MARGIN, PITCH + 1000 + RING_MARGIN)
    params = dict(MIRROR, kind="cascode_mirror", ng_cascode=1)
    results = run_check(drawing, tmp_path, params)
    assert line(results, "devices") == ("devices 12: 8 matched, 4 dummies, 0 other", True)
    assert line(results, "centroid OUT1 level 1") == ("centroid OUT1 level 1 dx=0.000 dy=0.000 um", True)
    assert line(results, "centroid OUT1 dx")[1]
    assert all(results.values()), results


# RINGS
def test_ring_cut_by_one_grid_step_fails(tmp_path):
    results = run_check(row_drawing(cut=5), tmp_path)
    assert line(results, "ring 1 ptap Activ") == ("ring 1 ptap Activ polygons=1 holes=0 "
                                                  "(expected 1 and at least 1)", False)
    assert not line(results, "ring 1 ptap Metal1")[1]
    assert line(results, "rings enclose") == ("rings enclose 0 of 6 device Activ shapes", False)


def test_ring_metal1_cut_fails(tmp_path):
    results = run_check(row_drawing(metal_cut=5), tmp_path)
    assert line(results, "ring 1 ptap Activ")[1]
    assert line(results, "ring 1 ptap Metal1") == ("ring 1 ptap Metal1 polygons=1 holes=0 (expected 1 and 1)", False)


def eight(**ring):
    drawing = Drawing()
    drawing.ring(0, 0, 12000 + RING_WIDTH, 4000, bar=6000, **ring)
    return drawing


def test_eight_of_two_holes(tmp_path):
    results = run_check(eight(), tmp_path, {"kind": "hbt_pair"})
    assert all(results.values()), results
    assert line(results, "ring 1 ptap Activ") == ("ring 1 ptap Activ polygons=1 holes=2 (expected 1 and 2)", True)
    # the columns stop 0.6 um below the top row, at the corners and at the top of the middle bar
    assert line(results, "ring 1 ptap contacts")[0].startswith("ring 1 ptap contacts longest gap=0.600 um")


def test_eight_with_one_hole_fails(tmp_path):
    # the same ring with its middle bar left out, as a cut through that bar would leave it
    drawing = Drawing()
    drawing.ring(0, 0, 12000 + RING_WIDTH, 4000)
    results = run_check(drawing, tmp_path, {"kind": "hbt_pair"})
    assert line(results, "ring 1 ptap Activ") == ("ring 1 ptap Activ polygons=1 holes=1 (expected 1 and 2)", False)


def test_device_outside_the_ring_fails(tmp_path):
    drawing = row_drawing()
    drawing.unit(20 * PITCH, 0, None)
    results = run_check(drawing, tmp_path)
    assert line(results, "rings enclose") == ("rings enclose 6 of 7 device Activ shapes", False)


@pytest.mark.parametrize("gap, ok", [(LIMIT_NM - 5, True), (LIMIT_NM, True), (LIMIT_NM + 5, False)])
def test_ring_contact_gap(gap, ok, tmp_path):
    results = run_check(row_drawing(contact_gap=gap), tmp_path)
    text, passed = line(results, "ring 1 ptap contacts")
    assert text == f"ring 1 ptap contacts longest gap={gap / 1000:.3f} um (limit {LIMIT_NM / 1000:.3f} um)"
    assert passed is ok


@pytest.mark.parametrize("bottom, top", [(LIMIT_NM + 5, LIMIT_NM - 100), (LIMIT_NM - 100, LIMIT_NM + 5)],
                         ids=["bottom_longer", "top_longer"])
def test_ring_contact_gap_reports_the_longest(bottom, top, tmp_path):
    results = run_check(row_drawing(contact_gap=bottom, top_gap=top), tmp_path)
    text, passed = line(results, "ring 1 ptap contacts")
    assert text.startswith(f"ring 1 ptap contacts longest gap={(LIMIT_NM + 5) / 1000:.3f} um")
    assert not passed


def test_ring_contact_gap_at_a_corner(tmp_path):
    # the bottom row stops short of the corner, which leaves the corner square without a contact
    drawing = row_drawing()
    corner = drawing.db.Region(drawing.db.Box(-RING_MARGIN - RING_WIDTH, -RING_MARGIN - RING_WIDTH,
                                              -RING_MARGIN + 400, -RING_MARGIN))
    contacts = drawing.layout.layer(*LAYERS["Cont"])
    for shape in list(drawing.cell.shapes(contacts).each()):
        if corner.interacting(drawing.db.Region(shape.box)).count():
            drawing.cell.shapes(contacts).erase(shape)
    results = run_check(drawing, tmp_path)
    assert not line(results, "ring 1 ptap contacts")[1]


def test_missing_ring_fails(tmp_path):
    drawing = Drawing()
    grid(drawing, ROW)
    results = run_check(drawing, tmp_path)
    assert results["rings 0 found"] is False


def test_guard_ring_kind_must_match(tmp_path):
    drawing = Drawing()
    drawing.ring(0, 0, 5000, 3000)
    params = {"kind": "guard_ring", "ring": "ntap", "ports": ["VDD"]}
    results = run_check(drawing, tmp_path, params)
    assert results["ring 1 ptap is not the ntap ring the parameters ask for"] is False


# INPUTS
def run_cli(gds, params):
    return subprocess.run([sys.executable, "-m", "ovate_cells.checks.layout", str(gds), str(params)], cwd=ROOT,
                          capture_output=True, text=True)


def test_cli_passes_and_prints_one_line_per_check(tmp_path):
    gds, json_file = row_drawing().write(tmp_path, MIRROR)
    result = run_cli(gds, json_file)
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    assert "centroid OUT1 dx=0.000 dy=0.000 um pass" in lines
    assert all(text.endswith(" pass") for text in lines)


def test_cli_fails_on_a_failed_check(tmp_path):
    gds, json_file = row_drawing({"OUT1": (10, 0)}).write(tmp_path, MIRROR)
    result = run_cli(gds, json_file)
    assert result.returncode == 1
    assert "centroid OUT1 dx=0.010 dy=0.000 um against IREF fail" in result.stdout.splitlines()
    assert ("pitch row 1 y=0.500 um 1.990 to 2.010 um over 5 pairs, worst 2.010 um from x=2.500 to x=4.510 um "
            "(median 2.000 um) fail") in result.stdout.splitlines()
    assert "ERROR: layout check: 3 of 10" in result.stderr


@pytest.mark.parametrize("fault, message", [
    ("missing_gds", "GDS file"),
    ("garbled_gds", "cannot read the GDS file"),
    ("missing_params", "parameter file"),
    ("garbled_params", "cannot read the parameter file"),
    ("no_kind", "names no kind"),
    ("unknown_kind", "no layout check is defined for kind 'nokit_array'"),
    ("wrong_cell", "holds no cell other"),
    ("no_units", "no 'units' map"),
    ("bad_rows", "rows = 'two'"),
    ("bool_rows", "rows = True"),
    ("text_dummies", "dummies = 'two'"),
    ("bool_dummies", "dummies = True"),
    ("negative_dummies", "dummies = -2"),
    ("no_dummies", "give no 'dummies'"),
    ("text_per_end", "dummies_per_end = '1'"),
    ("bool_per_end", "dummies_per_end = True"),
    ("negative_per_end", "dummies_per_end = -1"),
    ("no_per_end", "give no 'dummies_per_end'"),
    ("pair_no_per_end", "give no 'dummies_per_end'"),
    ("float_gates", "ng_unit = 1.0"),
    ("no_gates", "give no 'ng_unit'"),
    ("cascode_no_gates", "give no 'ng_cascode'"),
    ("cascode_text_gates", "ng_cascode = 'one'"),
])
def test_cli_refuses_bad_input(fault, message, tmp_path):
    gds, json_file = row_drawing().write(tmp_path, MIRROR)
    params = dict(MIRROR, cell="synthetic")
    if fault == "missing_gds":
        gds = tmp_path / "none.gds"
    elif fault == "garbled_gds":
        gds.write_bytes(b"\x00\x06\x00\x02garbled" * 16)
    elif fault == "missing_params":
        json_file = tmp_path / "none.json"
    elif fault == "garbled_params":
        json_file.write_text('{"kind": "tail_mirror", ')
    else:
        changes = {"no_kind": {"kind": None}, "unknown_kind": {"kind": "nokit_array"}, "wrong_cell": {"cell": "other"},
                   "no_units": {"units": None}, "bad_rows": {"rows": "two"}, "bool_rows": {"rows": True},
                   "text_dummies": {"dummies": "two"}, "bool_dummies": {"dummies": True},
                   "negative_dummies": {"dummies": -2}, "no_dummies": {"dummies": None},
                   "text_per_end": {"dummies_per_end": "1"}, "bool_per_end": {"dummies_per_end": True},
                   "negative_per_end": {"dummies_per_end": -1}, "no_per_end": {"dummies_per_end": None},
                   "pair_no_per_end": {"kind": "mos_pair", "dummies_per_end": None},
                   "float_gates": {"ng_unit": 1.0}, "no_gates": {"ng_unit": None},
                   "cascode_no_gates": {"kind": "cascode_mirror"},
                   "cascode_text_gates": {"kind": "cascode_mirror", "ng_cascode": "one"}}[fault]
        params.update(changes)
        json_file.write_text(json.dumps({key: value for key, value in params.items() if value is not None}))
    result = run_cli(gds, json_file)
    assert result.returncode == 2
    assert result.stderr.startswith("ERROR: layout check: ")
    assert message in result.stderr
    assert result.stdout == ""


def test_cli_without_the_kit_rules_cannot_run(tmp_path):
    gds, json_file = row_drawing().write(tmp_path, MIRROR)
    result = subprocess.run([sys.executable, "-m", "ovate_cells.checks.layout", str(gds), str(json_file)], cwd=ROOT,
                            env=dict(os.environ, PDK_ROOT=str(tmp_path / "no_kit")), capture_output=True, text=True)
    assert result.returncode == 2
    assert "ERROR: layout check: the kit's contact rules (Cnt_a, Cnt_b) cannot be read" in result.stderr


# PLANTED FAULTS
def case(kind, cell):
    return next(params for params in load_cases(CASES / f"{kind}.toml") if params["cell"] == cell)


def generate(tree, kind, cell, tmp_path):
    """Draw one case with the generator of the ovate_cells copy in tree."""
    params = case(kind, cell)
    json_file = tmp_path / f"{cell}.json"
    json_file.write_text(json.dumps(params))
    gds = tmp_path / f"{cell}.gds"
    (tmp_path / "tmp").mkdir(exist_ok=True)
    result = subprocess.run(["klayout", "-zz", "-r", str(tree / "ovate_cells" / "cells" / kind / "layout.py"),
                             "-rd", f"params={json_file}", "-rd", f"out={gds}"],
                            env=dict(KLAYOUT_ENV, TMPDIR=str(tmp_path / "tmp")), capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    return gds, json_file


def copy_tree(tmp_path, patch=None):
    return patched_tree(tmp_path, patch)


FAULT_CASES = [
    pytest.param("ring_cut.patch", "guard_ring", "guard_ring_ptap", "ring 1 ptap Activ polygons=1 holes=0",
                 id="ring_cut"),
    pytest.param("unit_moved.patch", "tail_mirror", "tail_mirror_s", "centroid OUT4 dx=", id="unit_moved"),
    pytest.param("dummy_removed.patch", "tail_mirror", "tail_mirror_s", "dummies row 1 ", id="dummy_removed"),
    pytest.param("mos_dummy_moved.patch", "tail_mirror", "tail_mirror_s", "pitch row 1 ", id="dummy_moved"),
]


@pytest.mark.parametrize("patch, kind, cell, fails", FAULT_CASES)
def test_planted_fault_fails(patch, kind, cell, fails, tmp_path):
    assert "deliberate test bug" in (FAULTS / patch).read_text().splitlines()[0].lower()
    gds, json_file = generate(copy_tree(tmp_path, patch), kind, cell, tmp_path)
    results = check(gds, json_file)
    failed = [result.text for result in results if not result.ok]
    assert any(text.startswith(fails) for text in failed), failed


@pytest.mark.parametrize("kind, cell", [("guard_ring", "guard_ring_ptap"), ("tail_mirror", "tail_mirror_s")])
def test_unpatched_copy_passes(kind, cell, tmp_path):
    gds, json_file = generate(copy_tree(tmp_path), kind, cell, tmp_path)
    results = check(gds, json_file)
    assert all(result.ok for result in results), [result.line() for result in results]

import csv
import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from ..layout.pcell_limits import FINGER_MIN_UM, GRID_UM, L_MIN_UM, on_grid
from .kit import check_model, check_section, kit_root
from .physics import thermal_voltage

TABLE = Path(__file__).parent / "tables" / "mos_i0_n.csv"
L_MAX_UM = 10.0            # longest extracted length


class SizingError(ValueError):
    pass


@dataclass(frozen=True)
class MosSize:
    model: str
    section: str
    temp_c: float
    id_a: float
    l_um: float
    ic: float
    ng: int
    w_finger_um: float
    n: float
    i0_a: float

    @property
    def w_um(self):
        return round(self.ng * self.w_finger_um, 6)

    @property
    def gate_area_um2(self):
        return self.w_um * self.l_um

    @property
    def gm_over_id(self):
        return gm_over_id(self.ic, self.n, self.temp_c)


def check_length(l_um):
    if not L_MIN_UM - 1e-9 <= l_um <= L_MAX_UM + 1e-9:
        raise SizingError(f"L = {l_um} um is outside {L_MIN_UM} to {L_MAX_UM} um")
    if not on_grid(l_um):
        raise SizingError(f"L = {l_um} um is not a multiple of 10 nm")


def check_finger(w_finger_um):
    if w_finger_um < FINGER_MIN_UM - 1e-9:
        raise SizingError(f"finger width {w_finger_um} um is under {FINGER_MIN_UM} um, which the PCell cannot draw")
    if not on_grid(w_finger_um):
        raise SizingError(f"finger width {w_finger_um} um is not a multiple of 10 nm, which the PCell cannot draw")


def read_table(path=TABLE):
    path = Path(path)
    if not path.is_file():
        raise SizingError(f"sizing table {path} is missing; run make sizing-tables")
    rows = []
    with open(path) as handle:
        lines = [line for line in handle if not line.startswith("#")]
    reader = csv.DictReader(lines)
    if reader.fieldnames is None or not {"model", "section", "temp_c", "l_um", "n", "i0_ua"} <= set(reader.fieldnames):
        raise SizingError(f"sizing table {path} has no valid header")
    for number, row in enumerate(reader, 2):
        try:
            rows.append((row["model"], row["section"], float(row["temp_c"]), float(row["l_um"]),
                         float(row["n"]), float(row["i0_ua"]) * 1e-6))
        except (TypeError, ValueError) as error:
            raise SizingError(f"sizing table {path}: unparsed row {number}") from error
        if not (rows[-1][4] > 0.5 and rows[-1][5] > 0):
            raise SizingError(f"sizing table {path}: implausible n or I0 in row {number}")
    return rows


def technology(model, l_um, section="mos_tt", temp_c=27.0, table=TABLE):
    """I0 (A) and n at one length, interpolated in log L between extracted lengths."""
    check_model(model)
    check_section(section)
    check_length(l_um)
    points = sorted((row[3], row[4], row[5]) for row in read_table(table)
                    if row[0] == model and row[1] == section and abs(row[2] - temp_c) < 1e-6)
    if len(points) < 2:
        raise SizingError(f"no extraction for {model} {section} at {temp_c:g} C; run make sizing-tables")
    lengths, slopes, currents = (np.array(column) for column in zip(*points))
    if not lengths[0] - 1e-9 <= l_um <= lengths[-1] + 1e-9:
        raise SizingError(f"L = {l_um} um is outside the extracted lengths for {model} {section}")
    x = np.log(l_um)
    return float(np.interp(x, np.log(lengths), currents)), float(np.interp(x, np.log(lengths), slopes))


def gm_over_id(ic, n, temp_c=27.0):
    """EKV interpolation of gm/ID (1/V) against the inversion coefficient."""
    if ic <= 0:
        raise SizingError(f"IC = {ic} must be positive")
    return 2.0 / (n * thermal_voltage(temp_c) * (1.0 + math.sqrt(1.0 + 4.0 * ic)))


def size_mos(id_a, l_um, ic, model="sg13_lv_nmos", section="mos_tt", temp_c=27.0,
             max_finger_um=10.0, fingers_multiple=1, kit="ihp-sg13g2", table=TABLE):
    """Width from drain current, length and inversion coefficient: W = ID * L / (I0 * IC)."""
    kit_root(kit)
    if not id_a > 0:
        raise SizingError(f"drain current {id_a} A must be positive")
    if not ic > 0:
        raise SizingError(f"IC = {ic} must be positive")
    if fingers_multiple < 1:
        raise SizingError("fingers_multiple must be at least 1")
    i0, n = technology(model, l_um, section, temp_c, table)

    w_um = id_a * l_um / (i0 * ic)
    ng = max(1, math.ceil(w_um / max_finger_um - 1e-9))
    ng = fingers_multiple * math.ceil(ng / fingers_multiple)
    w_finger_um = round(w_um / ng / GRID_UM) * GRID_UM
    check_finger(w_finger_um)

    drawn_ic = id_a / (i0 * ng * w_finger_um / l_um)
    return MosSize(model, section, temp_c, id_a, l_um, drawn_ic, ng, round(w_finger_um, 6), n, i0)

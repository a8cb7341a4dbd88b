import csv
import math
from dataclasses import dataclass, replace
from functools import lru_cache
from pathlib import Path

import numpy as np

from ..kit import FINGER_MAX_UM, FINGER_MIN_UM, GRID_UM, finger_problems, length_problems
from ..kit import check_model, check_section, kit_root
from .oxide import oxide_capacitance
from .physics import thermal_voltage

TABLE = Path(__file__).parent / "tables" / "mos_i0_n.csv"
TEMP_MIN_C = -40.0
TEMP_MAX_C = 85.0
IC_MIN = 0.01
IC_MAX = 100.0
EXTRACTED_IC = (0.01, 0.03, 0.1, 0.3, 1.0, 3.0, 10.0, 30.0)     # gm/ID, VA and gate capacitance columns
GM_COLUMNS = tuple(f"gm_id_ic{ic:g}_per_v" for ic in EXTRACTED_IC)
VA_COLUMNS = tuple(f"va_ic{ic:g}_v" for ic in EXTRACTED_IC)
CAP_COLUMNS = tuple(f"cg_ic{ic:g}_ff_um2" for ic in EXTRACTED_IC)
COLUMNS = ("model", "section", "temp_c", "l_um", "w_finger_um", "n", "i0_ua", *GM_COLUMNS, *VA_COLUMNS,
           *CAP_COLUMNS, "ioff_pa_sq")


class SizingError(ValueError):
    pass


@dataclass(frozen=True)
class Technology:
    i0_a: float
    n: float
    gm_over_id_ratio: tuple     # gm/ID over the EKV relation at EXTRACTED_IC
    va_v: tuple             # at EXTRACTED_IC
    cg_f_m2: tuple          # (Cgs + Cgb) / (W L) at EXTRACTED_IC
    ioff_a_sq: float        # drain current per square at VGS = 0, |VDS| = 0.6 V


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
    tech: Technology

    @property
    def n(self):
        return self.tech.n

    @property
    def i0_a(self):
        return self.tech.i0_a

    @property
    def w_um(self):
        return round(self.ng * self.w_finger_um, 6)

    @property
    def gate_area_um2(self):
        return self.w_um * self.l_um

    @property
    def gm_over_id(self):
        return transconductance_efficiency(self.ic, self.tech, self.temp_c)

    @property
    def ekv_gm_over_id(self):
        return gm_over_id(self.ic, self.n, self.temp_c)

    @property
    def gm_s(self):
        return self.gm_over_id * self.id_a

    @property
    def vdsat_v(self):
        return vdsat(self.ic, self.temp_c)

    @property
    def va_v(self):
        return early_voltage(self.ic, self.tech)

    @property
    def intrinsic_gain(self):
        return self.gm_over_id * self.va_v

    @property
    def fti_hz(self):
        return intrinsic_bandwidth(self.ic, self.l_um, self.tech, self.temp_c)

    @property
    def paper_fti_hz(self):
        return paper_bandwidth(self.ic, self.l_um, self.tech, self.model, self.section, self.temp_c)

    @property
    def ioff_a(self):
        return self.tech.ioff_a_sq * self.w_um / self.l_um


# LIMITS
def check_length(l_um):
    problems = length_problems(l_um)
    if problems:
        raise SizingError("; ".join(problems))


def check_finger(w_finger_um):
    problems = finger_problems(w_finger_um)
    if problems:
        raise SizingError("; ".join(problems))


def check_temperature(temp_c):
    if not TEMP_MIN_C - 1e-9 <= temp_c <= TEMP_MAX_C + 1e-9:
        raise SizingError(f"temperature {temp_c} C is outside the extracted {TEMP_MIN_C:g} to {TEMP_MAX_C:g} C")


def check_ic(ic):
    if not IC_MIN <= ic <= IC_MAX:
        raise SizingError(f"IC = {ic} is outside {IC_MIN} to {IC_MAX}")


# TABLE
@lru_cache(maxsize=8)
def _load(path, mtime):
    with open(path) as handle:
        lines = [line for line in handle if not line.startswith("#")]
    reader = csv.DictReader(lines)
    if reader.fieldnames is None:
        raise SizingError(f"sizing table {path} has no valid header")
    missing = [name for name in COLUMNS if name not in reader.fieldnames]
    if missing:
        raise SizingError(f"sizing table {path} has no valid header: {', '.join(missing)} missing; "
                          "run make sizing-tables")

    count = len(EXTRACTED_IC)
    groups = {}
    for number, row in enumerate(reader, 2):
        values = []
        for name in COLUMNS[2:]:
            if row[name] is None:
                raise SizingError(f"sizing table {path}: row {number} has no {name}")
            try:
                values.append(float(row[name]))
            except ValueError as error:
                raise SizingError(f"sizing table {path}: unparsed row {number}, {name} = '{row[name]}'") from error
        temp_c, l_um, w_finger_um, n, i0_ua, *rest = values
        if not (n > 0.5 and i0_ua > 0 and min(rest) > 0):
            raise SizingError(f"sizing table {path}: implausible value in row {number}")

        # gm/ID enters the interpolation as its ratio to the EKV relation, which carries the 1/T and IC shape
        ratios = [value / gm_over_id(ic, n, temp_c) for ic, value in zip(EXTRACTED_IC, rest[:count])]
        groups.setdefault((row["model"], row["section"], temp_c), {})[(l_um, w_finger_um)] = (
            i0_ua * 1e-6, n, *ratios, *rest[count:2 * count], *(value * 1e-3 for value in rest[2 * count:3 * count]),
            rest[-1] * 1e-12)

    grids = {}
    for key, points in groups.items():
        lengths = sorted({point[0] for point in points})
        fingers = sorted({point[1] for point in points})
        if len(points) != len(lengths) * len(fingers) or len(lengths) < 2 or len(fingers) < 2:
            raise SizingError(f"sizing table {path}: {key[0]} {key[1]} {key[2]:g} C is not a full L by finger grid")
        data = np.array([[points[(length, finger)] for finger in fingers] for length in lengths])
        grids[key] = (np.log(lengths), np.log(fingers), data)
    return grids


def read_table(path=TABLE):
    path = Path(path)
    if not path.is_file():
        raise SizingError(f"sizing table {path} is missing; run make sizing-tables")
    return _load(str(path), path.stat().st_mtime_ns)


def _bilinear(grid, l_um, w_finger_um):
    log_lengths, log_fingers, data = grid
    x, y = math.log(l_um), math.log(w_finger_um)
    if not (log_lengths[0] - 1e-9 <= x <= log_lengths[-1] + 1e-9 and log_fingers[0] - 1e-9 <= y <= log_fingers[-1] + 1e-9):
        raise SizingError(f"L = {l_um} um, finger {w_finger_um} um lies outside the extracted grid")
    i = min(max(np.searchsorted(log_lengths, x) - 1, 0), len(log_lengths) - 2)
    j = min(max(np.searchsorted(log_fingers, y) - 1, 0), len(log_fingers) - 2)
    tx = (x - log_lengths[i]) / (log_lengths[i + 1] - log_lengths[i])
    ty = (y - log_fingers[j]) / (log_fingers[j + 1] - log_fingers[j])

    # everything in log but n
    corners = data[i:i + 2, j:j + 2, :].copy()
    logged = [k for k in range(data.shape[2]) if k != 1]
    corners[:, :, logged] = np.log(corners[:, :, logged])
    value = ((1 - tx) * (1 - ty) * corners[0, 0] + tx * (1 - ty) * corners[1, 0]
             + (1 - tx) * ty * corners[0, 1] + tx * ty * corners[1, 1])
    value[logged] = np.exp(value[logged])
    return value


def technology(model, l_um, section="mos_tt", temp_c=27.0, w_finger_um=FINGER_MAX_UM, table=TABLE):
    """I0, n, gm/ID, VA, gate capacitance and leakage at one L and finger width, interpolated between extracted points.

    Bilinear in log L and log finger width, then linear in temperature (leakage in log).
    """
    check_model(model)
    check_section(section)
    check_length(l_um)
    check_finger(w_finger_um)
    check_temperature(temp_c)
    grids = read_table(table)
    temps = sorted(key[2] for key in grids if key[0] == model and key[1] == section)
    if not temps or not temps[0] - 1e-9 <= temp_c <= temps[-1] + 1e-9:
        raise SizingError(f"no extraction for {model} {section} at {temp_c:g} C; run make sizing-tables")

    upper = next(k for k, temp in enumerate(temps) if temp >= temp_c - 1e-9)
    lower = max(upper - 1, 0)
    high = _bilinear(grids[(model, section, temps[upper])], l_um, w_finger_um)
    if upper == lower or abs(temps[upper] - temp_c) < 1e-9:
        value = high
    else:
        low = _bilinear(grids[(model, section, temps[lower])], l_um, w_finger_um)
        t = (temp_c - temps[lower]) / (temps[upper] - temps[lower])
        value = (1 - t) * low + t * high
        value[-1] = math.exp((1 - t) * math.log(low[-1]) + t * math.log(high[-1]))
    count = len(EXTRACTED_IC)
    return Technology(i0_a=float(value[0]), n=float(value[1]),
                      gm_over_id_ratio=tuple(float(v) for v in value[2:2 + count]),
                      va_v=tuple(float(v) for v in value[2 + count:2 + 2 * count]),
                      cg_f_m2=tuple(float(v) for v in value[2 + 2 * count:2 + 3 * count]),
                      ioff_a_sq=float(value[-1]))


# RELATIONS
def gm_over_id(ic, n, temp_c=27.0):
    """EKV interpolation of gm/ID (1/V) against the inversion coefficient."""
    if ic <= 0:
        raise SizingError(f"IC = {ic} must be positive")
    return 2.0 / (n * thermal_voltage(temp_c) * (1.0 + math.sqrt(1.0 + 4.0 * ic)))


def vdsat(ic, temp_c=27.0):
    """Drain-source saturation voltage, 2 UT sqrt(IC + 0.25) + 3 UT."""
    if ic <= 0:
        raise SizingError(f"IC = {ic} must be positive")
    ut = thermal_voltage(temp_c)
    return 2.0 * ut * math.sqrt(ic + 0.25) + 3.0 * ut


def _along_ic(ic, values):
    # IC_MAX lies above the top extracted point, where the IC 30 value is held. The 1.2 V sweep reaches
    # only IC 48 on the weakest row (pmos, L = 0.13 um, hot), so no common higher point exists.
    check_ic(ic)
    return float(np.exp(np.interp(math.log(ic), np.log(EXTRACTED_IC), np.log(values))))


def transconductance_efficiency(ic, tech, temp_c=27.0):
    """gm/ID (1/V) from the sweeps, as the EKV relation times the table's ratio to it in log IC.

    Outside the extracted points the ratio is held, so that gm/ID keeps falling above IC 30. Unlike VA and cg it
    takes any positive IC, as the EKV relation did, because the drawn IC of a device sized at IC_MAX can round
    past it (IC 100.07 for 50 uA at L = 10 um).
    """
    ekv = gm_over_id(ic, tech.n, temp_c)
    return ekv * float(np.exp(np.interp(math.log(ic), np.log(EXTRACTED_IC), np.log(tech.gm_over_id_ratio))))


def early_voltage(ic, tech):
    """VA from the sweeps, interpolated in log IC and held at its IC 30 value above."""
    return _along_ic(ic, tech.va_v)


def gate_capacitance(ic, tech):
    """The model's intrinsic Cgs + Cgb per gate area (F/m2), interpolated in log IC and held above IC 30."""
    return _along_ic(ic, tech.cg_f_m2)


def intrinsic_bandwidth(ic, l_um, tech, temp_c=27.0):
    """fTi = gm / (2 pi (Cgs + Cgb)) with the model's gm/ID and capacitance, in which W cancels."""
    length = l_um * 1e-6
    gm_per_w_over_l = ic * tech.i0_a * transconductance_efficiency(ic, tech, temp_c)
    return gm_per_w_over_l / (2 * math.pi * gate_capacitance(ic, tech) * length ** 2)


def _source_charge(ic):
    return math.sqrt(ic + 0.25) - 0.5


def gate_source_cap(ic):
    """Cgs / (Cox W L) in saturation: 0 in weak, 1/3 at IC = 1, 2/3 in strong inversion."""
    q = _source_charge(ic)
    return q * (2.0 * q + 3.0) / (3.0 * (q + 1.0) ** 2)


def gate_bulk_cap(ic, n):
    """Cgb / (Cox W L) in saturation: (n - 1)/n times what the channel does not take."""
    return (n - 1.0) / n * (1.0 - gate_source_cap(ic))


def paper_bandwidth(ic, l_um, tech, model, section="mos_tt", temp_c=27.0):
    """fTi from the paper's charges on drawn L and Cox, printed beside the model's figure only."""
    cox = oxide_capacitance(model, section)
    length = l_um * 1e-6
    gm_per_w_over_l = ic * tech.i0_a * gm_over_id(ic, tech.n, temp_c)
    return gm_per_w_over_l / (2 * math.pi * cox * length ** 2 * (gate_source_cap(ic) + gate_bulk_cap(ic, tech.n)))


# SIZING
def size_mos(id_a, l_um, ic, model="sg13_lv_nmos", section="mos_tt", temp_c=27.0,
             max_finger_um=FINGER_MAX_UM, fingers_multiple=1, kit="ihp-sg13g2", table=TABLE):
    """Width from drain current, length and inversion coefficient: W = ID L / (I0 IC).

    I0 depends on the finger width, so the split is repeated until the finger count settles.
    """
    kit_root(kit)
    if not id_a > 0:
        raise SizingError(f"drain current {id_a} A must be positive")
    check_ic(ic)
    if fingers_multiple < 1:
        raise SizingError("fingers_multiple must be at least 1")
    check_finger(max_finger_um)

    # widen the finger count only, so the split cannot oscillate
    tech = technology(model, l_um, section, temp_c, max_finger_um, table)
    ng = max(1, math.ceil(id_a * l_um / (tech.i0_a * ic) / max_finger_um - 1e-9))
    ng = fingers_multiple * math.ceil(ng / fingers_multiple)
    seen = set()
    for _ in range(20):
        w_um = id_a * l_um / (tech.i0_a * ic)
        if w_um / ng > max_finger_um + GRID_UM / 2:
            ng += fingers_multiple
            continue
        split = round(w_um / ng / GRID_UM) * GRID_UM
        # a split may toggle by one grid step between two values, either of which is drawn
        if round(split / GRID_UM) in seen:
            break
        seen.add(round(split / GRID_UM))
        tech = technology(model, l_um, section, temp_c, min(max(split, FINGER_MIN_UM), max_finger_um), table)
    else:
        raise SizingError(f"finger split for {id_a:g} A at L = {l_um} um, IC = {ic} does not settle")

    # Fingers capped near the narrowest the PCell draws can round under it. Fewer fingers of the narrowest
    # width are drawn then, and the drawn IC below carries the difference.
    if split < FINGER_MIN_UM - GRID_UM / 2 and ng > fingers_multiple:
        ng = fingers_multiple * max(1, round(w_um / FINGER_MIN_UM / fingers_multiple))
        split = min(max(round(w_um / ng / GRID_UM) * GRID_UM, FINGER_MIN_UM), max_finger_um)
        tech = technology(model, l_um, section, temp_c, split, table)
    check_finger(split)

    drawn_ic = id_a / (tech.i0_a * ng * split / l_um)
    return MosSize(model, section, temp_c, id_a, l_um, drawn_ic, ng, round(split, 6), tech)


def redraw(size, temp_c, section=None):
    """The drawn device (same fingers) at another temperature or section, carrying the same current."""
    section = section or size.section
    tech = technology(size.model, size.l_um, section, temp_c, size.w_finger_um)
    ic = size.id_a / (tech.i0_a * size.w_um / size.l_um)
    return replace(size, section=section, temp_c=temp_c, ic=ic, tech=tech)

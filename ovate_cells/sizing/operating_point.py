import math
import re
from dataclasses import dataclass

from .extract import SWEEP_START, SWEEP_STEP, polarity
from ..kit import MOS_MODELS
from .ngspice import SimulationError, run_deck

OP_VARIABLES = ("ids", "gm", "gds", "vth", "vdss", "cgs", "cgb", "cgg", "cgsol", "cgdol", "cjd")


@dataclass(frozen=True)
class OperatingPoint:
    vgs_v: float
    ids_a: float
    gm_s: float
    gds_s: float
    vth_v: float
    vdsat_v: float
    cgs_f: float
    cgb_f: float
    cgg_f: float
    cgsol_f: float
    cgdol_f: float
    cjd_f: float

    @property
    def gm_over_id(self):
        return self.gm_s / self.ids_a

    @property
    def drain_cap_f(self):
        """Drain junction and gate-drain overlap, what a tail hangs on the node above it."""
        return self.cjd_f + self.cgdol_f

    @property
    def gate_cap_f(self):
        """Intrinsic gate capacitance and both overlaps."""
        return self.cgg_f + self.cgsol_f + self.cgdol_f

    @property
    def fti_hz(self):
        return self.gm_s / (2 * math.pi * (self.cgs_f + self.cgb_f))


def op_deck(size, vds_v):
    sign = polarity(size.model)
    device = f"n.xm1.n{size.model}"
    probe = "-i(VD)" if sign > 0 else "i(VD)"
    prints = " ".join(f"@{device}[{name}]" for name in OP_VARIABLES)
    return f"""* {size.model} operating point at {size.id_a:g} A
.lib cornerMOSlv.lib {size.section}
XM1 d g 0 0 {size.model} w={size.w_um:.4f}u l={size.l_um:g}u ng={size.ng}
VD d 0 {sign * vds_v}
VG g 0 0
.option temp={size.temp_c:g} tnom=27
.control
set num_threads=1
dc VG {sign * SWEEP_START} {sign * 1.2} {sign * SWEEP_STEP}
let drain = {probe}
meas dc vbias find v(g) when drain={size.id_a:.6e} cross=1
alter VG = $&vbias
op
print v(g)
print {prints}
.endc
.end
"""


def simulate(size, vds_v, run_dir):
    """Bias a sized device at its drain current and |VDS| and read the model's operating point."""
    if size.model not in MOS_MODELS:
        raise SimulationError(f"unknown model {size.model}")
    folder = run_deck(op_deck(size, vds_v), run_dir)
    log = (folder / "ngspice.log").read_text()
    values = {}
    for name, number in re.findall(r"^@n\.xm1\.n\w+\[(\w+)\]\s*=\s*(\S+)", log, re.M):
        values[name] = float(number)
    gate = re.search(r"^v\(g\)\s*=\s*(\S+)", log, re.M)
    missing = [name for name in OP_VARIABLES if name not in values]
    if gate is None or missing:
        raise SimulationError(f"{folder}/ngspice.log lacks {', '.join(missing) or 'v(g)'}")

    point = OperatingPoint(abs(float(gate.group(1))), abs(values["ids"]), values["gm"], values["gds"],
                           abs(values["vth"]), abs(values["vdss"]), values["cgs"], values["cgb"], values["cgg"],
                           values["cgsol"], values["cgdol"], values["cjd"])
    if abs(point.ids_a / size.id_a - 1) > 0.01:
        raise SimulationError(f"{folder}: bias found {point.ids_a:.4g} A against {size.id_a:.4g} A")
    return point


def leakage(size, vds_v, run_dir):
    """Drain current of a device held off (VGS = 0) at |VDS| = vds_v."""
    sign = polarity(size.model)
    deck = f"""* {size.model} off current
.lib cornerMOSlv.lib {size.section}
XM1 d 0 0 0 {size.model} w={size.w_um:.4f}u l={size.l_um:g}u ng={size.ng}
VD d 0 {sign * vds_v}
.option temp={size.temp_c:g} tnom=27
.control
set num_threads=1
op
print i(VD)
.endc
.end
"""
    folder = run_deck(deck, run_dir)
    found = re.search(r"^i\(vd\)\s*=\s*(\S+)", (folder / "ngspice.log").read_text(), re.M | re.I)
    if found is None:
        raise SimulationError(f"{folder}/ngspice.log holds no i(VD)")
    return abs(float(found.group(1)))

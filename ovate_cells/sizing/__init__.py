from .core import (MosSize, SizingError, Technology, check_finger, check_length, early_voltage, gate_capacitance,
                   gm_over_id, intrinsic_bandwidth, paper_bandwidth, size_mos, technology, vdsat)
from ..kit import KitError
from .mismatch import device_current_sigma, mirror_sigma, pair_sigma_v, resistor_sigma, sigma_beta, sigma_vt
from .ngspice import SimulationError
from .npn import NpnError, NpnPoint, npn_gm, npn_point
from .physics import thermal_voltage

__all__ = ["KitError", "MosSize", "NpnError", "NpnPoint", "SimulationError", "SizingError", "Technology",
           "check_finger", "check_length", "device_current_sigma", "early_voltage", "gate_capacitance", "gm_over_id",
           "intrinsic_bandwidth", "mirror_sigma", "npn_gm", "npn_point", "pair_sigma_v", "paper_bandwidth",
           "resistor_sigma", "sigma_beta", "sigma_vt", "size_mos", "technology", "thermal_voltage", "vdsat"]

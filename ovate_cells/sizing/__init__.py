from .core import MosSize, SizingError, check_finger, check_length, gm_over_id, size_mos, technology
from .kit import KitError
from .ngspice import SimulationError
from .physics import thermal_voltage

__all__ = ["KitError", "MosSize", "SimulationError", "SizingError", "check_finger", "check_length",
           "gm_over_id", "size_mos", "technology", "thermal_voltage"]

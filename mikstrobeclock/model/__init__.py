# ==============================================================================
# __init__.py  Cycle-by-cycle model of the sampled loop
# ==============================================================================

from .dco import DcoTable
from .figures import LoopNotLocked, model_figures
from .logic import GearShift, LockDetect, LoopLogic, PiFilter, SigmaDelta, UNIT, units
from .loop import SampledLoop, plan_gains
from .plant import Plant

__all__ = ["DcoTable", "GearShift", "LockDetect", "LoopLogic", "LoopNotLocked", "PiFilter", "Plant",
           "SampledLoop", "SigmaDelta", "UNIT", "model_figures", "plan_gains", "units"]

# ==============================================================================
# supplystep.py  Loop phase error after a supply step
# ==============================================================================

import math
import numbers
from dataclasses import dataclass

import numpy as np

from .dco import CODE_TOP
from .figures import REFERENCE_PERIOD, SETTLE, LoopNotLocked, calibrated_logic, rate_table, slips
from .logic import UNIT
from .loop import SampledLoop
from .noisy import noise_inputs, summed
from .plant import Plant

STEP_MV      = 10.0

# A third of the shortest bias and DAC filter time constant (0.34 ms), so
# that the settled part arrives faster in the model than in the circuit
SUPPLY_TAU   = 0.1e-3

SETTLED_TAUS = 5
LIMIT_CYCLE  = 512
SEED         = 1


@dataclass(frozen=True)
class SupplyStep:
    """Response of the tracking loop to a supply step, times in ps and late positive."""
    error_ps: float
    peak_ps: float
    limit_cycle_ps: float
    loss: bool
    slips: int
    cycles: int


def _number(value, what):
    if isinstance(value, bool) or not isinstance(value, numbers.Real) or not math.isfinite(value):
        raise ValueError("%s must be a finite number, got %r" % (what, value))
    return float(value)


# ------------------------------------------------------------------------------
# Frequency change
# ------------------------------------------------------------------------------

def supply_shift(cycles, step_mv, fast_ppm_per_mv, settled_ppm_per_mv, tau=SUPPLY_TAU, period=REFERENCE_PERIOD):
    """Relative DCO frequency change in each cycle from the step on.

    shift(t) = step x [fast + (settled - fast)(1 - exp(-t / tau))] x 1e-6,
    taken at the start of each reference cycle and held through it.
    """
    step_mv = _number(step_mv, "step")
    fast = _number(fast_ppm_per_mv, "fast sensitivity")
    settled = _number(settled_ppm_per_mv, "settled sensitivity")
    if not _number(tau, "tau") > 0:
        raise ValueError("tau must be positive, got %r" % tau)
    if isinstance(cycles, bool) or cycles != int(cycles) or cycles < 1:
        raise ValueError("cycles must be a positive count, got %r" % cycles)

    time = np.arange(int(cycles)) * period
    shift = step_mv * (fast + (settled - fast) * -np.expm1(-time / tau)) * 1e-6
    if np.any(shift <= -1):
        raise ValueError("a shift of %.3g stops the DCO" % shift.min())
    return shift


def step_cycles(step_mv, settled_ppm_per_mv, tau, gain_i, reach, period=REFERENCE_PERIOD):
    """Cycles to run after the step: SETTLED_TAUS time constants, then the integrator's catch-up.

    gain_i is the relative frequency step of one integrator decision and
    reach the relative span of the whole code range, beyond which the
    integrator cannot follow.
    """
    settled = abs(_number(step_mv, "step") * _number(settled_ppm_per_mv, "settled sensitivity")) * 1e-6
    catch_up = min(settled, reach) / gain_i
    return math.ceil(SETTLED_TAUS * tau / period + catch_up)


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

def _run(table, divide, settle, shifts, drift=None, offsets=None):
    """Records of a calibrated start, the settle cycles before the step and the shifted cycles after it."""
    logic, band, code, _ = calibrated_logic(table, divide)
    plant = Plant(table, divide, REFERENCE_PERIOD, band=band, code=code, drift=drift, offsets=offsets)
    loop = SampledLoop(logic, plant)
    before = [loop.step() for _ in range(settle)]
    if not (before[-1]["tracking"] and before[-1]["lock"]):
        raise LoopNotLocked("N = %d: no lock in the tracking gear %d cycles after release, before the supply step"
                            % (divide, settle))

    after = []
    for shift in shifts:
        plant.supply = float(shift)
        after.append(loop.step())
    return before, after


def supply_step(table, sources, edges, divide, fast_ppm_per_mv, settled_ppm_per_mv, step_mv=STEP_MV,
                tau=SUPPLY_TAU, seed=SEED, settle=SETTLE):
    """Largest phase error after a supply step from a run without noise, and loss in a run with noise.

    Both runs start from reset release with the calibrated band, code and
    gains at the rate of divide, and the step comes settle cycles later in
    the tracking gear. sources and edges are the corner's DCO and edge
    noise for the second run, at the fixed seed. A loss is a lock flag
    that falls, a loss event or a cycle slip after the step.
    """
    if isinstance(settle, bool) or settle != int(settle) or settle <= LIMIT_CYCLE:
        raise ValueError("settle must be a count above %d, got %r" % (LIMIT_CYCLE, settle))
    settle = int(settle)
    table = rate_table(table, divide)
    logic, band, _, gain = calibrated_logic(table, divide)
    frequency = divide / REFERENCE_PERIOD
    gain_i = logic.gears.ki_track / UNIT * gain / frequency
    reach = CODE_TOP * gain / frequency
    shifts = supply_shift(step_cycles(step_mv, settled_ppm_per_mv, tau, gain_i, reach), step_mv,
                          fast_ppm_per_mv, settled_ppm_per_mv, tau)

    # Deterministic response
    before, after = _run(table, divide, settle, shifts)
    limit_cycle = max(abs(record["phase_error"]) for record in before[-LIMIT_CYCLE:])
    errors = np.array([record["phase_error"] for record in after])
    peak = float(errors[np.argmax(np.abs(errors))])

    # Loss with noise
    length = 1 << math.ceil(math.log2(settle + len(shifts)))
    drift, offsets = noise_inputs(sources, edges, frequency, REFERENCE_PERIOD, length, seed)
    before, after = _run(table, divide, settle, shifts, summed(drift, length), summed(offsets, length))
    slipped = slips([before[-1]["phase_error"]] + [record["phase_error"] for record in after])
    dropped = any(not record["lock"] or record["loss_event"] for record in after)

    return SupplyStep(error_ps=abs(peak) * 1e12, peak_ps=peak * 1e12, limit_cycle_ps=limit_cycle * 1e12,
                      loss=bool(dropped or slipped), slips=slipped, cycles=len(shifts))

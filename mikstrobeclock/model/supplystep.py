# ==============================================================================
# supplystep.py  Loop phase error after a supply step
# ==============================================================================

import math
import numbers
from dataclasses import dataclass

import numpy as np

from .dco import CODE_TOP
from .figures import LOSS_RUN, REFERENCE_PERIOD, SETTLE, LoopNotLocked, calibrated_logic, rate_table, slips
from .logic import UNIT
from .loop import SampledLoop
from .noisy import noise_inputs, stream, summed
from .plant import Plant

STEP_MV      = 10.0
LIMIT_CYCLE  = 512
SEEDS        = 32
FIRST_SEED   = 1

# The step lands this many cycles or fewer after SETTLE, drawn from the
# seed, which spans many periods of the limit cycle
LANDING_SPAN = 256

# The noisy runs end where the shift moves by less than the integrator's
# step over this many cycles, after the catch-up of what has arrived by then
# and a further LOSS_RUN cycles in which the loss rule could still fire
RATE_MARGIN  = 4


@dataclass(frozen=True)
class SupplyResponse:
    """DAC current change after a vdda step in ppm/mV, signed, at rising times in s after the step.

    settled_ppm_per_mv holds from the last time on.
    """
    time_s: tuple
    ppm_per_mv: tuple
    settled_ppm_per_mv: float

    def __post_init__(self):
        time = np.asarray(self.time_s, dtype=float)
        values = np.asarray(self.ppm_per_mv, dtype=float)
        if time.ndim != 1 or time.size < 2 or time.shape != values.shape:
            raise ValueError("a response needs two or more times, each with one value")
        if not (np.all(np.isfinite(time)) and np.all(np.isfinite(values))) or time[0] < 0:
            raise ValueError("response times and values must be finite, times not negative")
        if np.any(np.diff(time) <= 0):
            raise ValueError("response times must rise")
        _number(self.settled_ppm_per_mv, "settled sensitivity")

    def at(self, time):
        """Values at the times given: the first value before the first time, linear between, settled after."""
        return np.interp(np.asarray(time, dtype=float), self.time_s, self.ppm_per_mv,
                         right=self.settled_ppm_per_mv)


@dataclass(frozen=True)
class SupplyStep:
    """Response of the tracking loop to a supply step, times in ps and late positive."""
    error_ps: float
    peak_ps: float
    noiseless_ps: float
    noiseless_peak_ps: float
    limit_cycle_ps: float
    loss: bool
    slips: int
    equal_run: int
    runs: int
    cycles: int
    noisy_cycles: int


def _number(value, what):
    if isinstance(value, bool) or not isinstance(value, numbers.Real) or not math.isfinite(value):
        raise ValueError("%s must be a finite number, got %r" % (what, value))
    return float(value)


def _count(value, what, least=1):
    if isinstance(value, bool) or not isinstance(value, numbers.Integral) or value < least:
        raise ValueError("%s must be a count of %d or more, got %r" % (what, least, value))
    return int(value)


# ------------------------------------------------------------------------------
# Frequency change
# ------------------------------------------------------------------------------

def first_order(fast_ppm_per_mv, settled_ppm_per_mv, tau, times):
    """A response that jumps to the fast part and moves to the settled part with one pole of tau."""
    fast = _number(fast_ppm_per_mv, "fast sensitivity")
    settled = _number(settled_ppm_per_mv, "settled sensitivity")
    if not _number(tau, "tau") > 0:
        raise ValueError("tau must be positive, got %r" % tau)
    times = np.asarray(times, dtype=float)
    values = fast + (settled - fast) * -np.expm1(-times / tau)
    return SupplyResponse(tuple(times.tolist()), tuple(values.tolist()), settled)


def supply_shift(cycles, step_mv, response, exponent, period=REFERENCE_PERIOD):
    """Relative DCO frequency change in each cycle from the step on.

    shift(n) = exponent x step x response(n x period) x 1e-6, the response
    read at the start of each reference cycle and held through it, and
    exponent the DCO's d ln f / d ln I.
    """
    step_mv = _number(step_mv, "step")
    exponent = _number(exponent, "exponent")
    if not exponent > 0:
        raise ValueError("the DCO frequency must rise with its current, got an exponent of %r" % exponent)
    if not isinstance(response, SupplyResponse):
        raise ValueError("response must be a SupplyResponse, got %r" % (response,))
    cycles = _count(cycles, "cycles")

    shift = exponent * step_mv * response.at(np.arange(cycles) * period) * 1e-6
    if np.any(shift <= -1):
        raise ValueError("a shift of %.3g stops the DCO" % shift.min())
    return shift


def step_cycles(shift_settled, last_time, gain_i, reach, period=REFERENCE_PERIOD):
    """Cycles of the run without noise: the whole response, then the integrator's catch-up.

    shift_settled is the settled relative frequency change, gain_i the
    relative frequency step of one integrator decision and reach the
    relative span of the whole code range, beyond which the integrator
    cannot follow.
    """
    catch_up = min(abs(shift_settled), reach) / gain_i
    return math.ceil(last_time / period + catch_up) + 1


def fast_cycles(shift, gain_i, reach, total):
    """Cycles that the noisy runs cover.

    They run to the last cycle in which the shift moves by more than
    gain_i / RATE_MARGIN, then through the catch-up of the largest shift
    seen by then and LOSS_RUN cycles more, and never past total.
    """
    shift = np.asarray(shift, dtype=float)
    moves = np.abs(np.diff(np.concatenate(([0.0], shift))))
    fast = np.flatnonzero(moves > gain_i / RATE_MARGIN)
    end = int(fast[-1]) + 1 if fast.size else 1
    catch_up = math.ceil(min(float(np.max(np.abs(shift[:end]))), reach) / gain_i)
    return min(total, end + catch_up + LOSS_RUN)


def longest_equal_run(decisions):
    """Longest run of equal detector decisions."""
    decisions = np.asarray(decisions)
    if decisions.size == 0:
        return 0
    changes = np.flatnonzero(np.diff(decisions) != 0)
    bounds = np.concatenate(([-1], changes, [decisions.size - 1]))
    return int(np.max(np.diff(bounds)))


def landing(seed):
    """Cycles after SETTLE at which the step lands in the run of a seed."""
    return int(stream(seed, "supply step").integers(0, LANDING_SPAN))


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


def _outcome(before, after):
    """Phase errors after the step, whether lock was lost, slips and the longest equal-decision run."""
    errors = np.array([record["phase_error"] for record in after])
    slipped = slips([before[-1]["phase_error"]] + errors.tolist())
    dropped = any(not record["lock"] or record["loss_event"] for record in after)
    return errors, bool(dropped or slipped), slipped, longest_equal_run([record["early"] for record in after])


def supply_step(table, sources, edges, divide, response, exponent, step_mv=STEP_MV, seeds=SEEDS,
                first_seed=FIRST_SEED, settle=SETTLE):
    """Phase error after a supply step, from the ensemble mean of noisy runs and a run without noise.

    Every run starts from reset release with the calibrated band, code and
    gains at the rate of divide, and the step comes in the tracking gear.
    The run without noise steps settle cycles after release and covers the
    whole response and the integrator's catch-up. Each of the seeds runs
    with the corner's DCO and edge noise (sources and edges), steps at a
    point drawn from the seed within LANDING_SPAN cycles after settle, and
    covers the cycles of fast_cycles. The error is the largest of the
    ensemble mean over the noisy cycles and of the run without noise after
    them. A loss is a lock flag that falls, a loss event or a cycle slip
    after the step in any run.
    """
    if isinstance(settle, bool) or settle != int(settle) or settle <= LIMIT_CYCLE:
        raise ValueError("settle must be a count above %d, got %r" % (LIMIT_CYCLE, settle))
    settle = int(settle)
    seeds = _count(seeds, "seeds")
    first_seed = _count(first_seed, "first seed", 0)
    table = rate_table(table, divide)
    logic, band, _, gain = calibrated_logic(table, divide)
    frequency = divide / REFERENCE_PERIOD
    gain_i = logic.gears.ki_track / UNIT * gain / frequency
    reach = CODE_TOP * gain / frequency

    settled = _number(exponent, "exponent") * _number(step_mv, "step") * response.settled_ppm_per_mv * 1e-6
    total = step_cycles(settled, response.time_s[-1], gain_i, reach)
    shifts = supply_shift(total, step_mv, response, exponent)

    # The step from the transient's last point to the DC settled change is
    # the end of the measurement, not a move of the circuit, so the noisy
    # runs' length is read from the measured span alone.
    span = min(total, int(response.time_s[-1] / REFERENCE_PERIOD) + 1)
    covered = min(total, fast_cycles(shifts[:span], gain_i, reach, total))

    # Whole response without noise
    before, after = _run(table, divide, settle, shifts)
    limit_cycle = max(abs(record["phase_error"]) for record in before[-LIMIT_CYCLE:])
    quiet, loss, slipped, equal_run = _outcome(before, after)
    quiet_peak = float(quiet[np.argmax(np.abs(quiet))])

    # Ensemble with noise over the fast part
    total_errors = np.zeros(covered)
    for seed in range(first_seed, first_seed + seeds):
        start = settle + landing(seed)
        length = 1 << math.ceil(math.log2(start + covered))
        drift, offsets = noise_inputs(sources, edges, frequency, REFERENCE_PERIOD, length, seed)
        before, after = _run(table, divide, start, shifts[:covered], summed(drift, length), summed(offsets, length))
        errors, lost, count, run = _outcome(before, after)
        total_errors += errors
        loss = loss or lost
        slipped += count
        equal_run = max(equal_run, run)
    mean = total_errors / seeds

    candidates = [float(mean[np.argmax(np.abs(mean))])]
    if covered < total:
        tail = quiet[covered:]
        candidates.append(float(tail[np.argmax(np.abs(tail))]))
    peak = max(candidates, key=abs)

    return SupplyStep(error_ps=abs(peak) * 1e12, peak_ps=peak * 1e12, noiseless_ps=abs(quiet_peak) * 1e12,
                      noiseless_peak_ps=quiet_peak * 1e12, limit_cycle_ps=limit_cycle * 1e12, loss=loss,
                      slips=slipped, equal_run=equal_run, runs=seeds, cycles=total, noisy_cycles=covered)

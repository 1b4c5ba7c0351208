# ==============================================================================
# lockrates.py  Missed-lock and false-lock rates of the lock rule
# ==============================================================================

import numpy as np

from .figures import (DWELL, LOCK_WINDOW, LOSS_RUN, REFERENCE_PERIOD, LoopNotLocked, _next_power_of_two,
                      calibrated_logic, count_delay, rate_table, start_phase)
from .logic import LOCK_CHANGES_RESET, LOCK_RUN_RESET, RUN_MAX, LockDetect, LoopLogic, near_end, units
from .loop import SampledLoop, plan_gains
from .noisy import noise_inputs, summed
from .plant import Plant

STEADY_SETTLE = 2048
STEADY_CYCLES = 1 << 16
SLIP_CYCLES   = 2500
SLIP_PERIODS  = (16, -24, 32, -48, 64, -96, 128, -192, 256, 1024)
END_ERRORS    = ((1023, 3e-6), (1023, 1e-5), (1023, 3e-5), (1023, 1e-4), (1023, 1e-3), (1023, 1e-2),
                 (0, 3e-6), (0, 1e-5), (0, 3e-5), (0, 1e-4), (0, 1e-3))
END_CYCLES    = 20000
BEYOND        = 0.06


class RuleSettings:
    """Window, run bound and sign changes of the lock rule."""

    def __init__(self, lock_window=LOCK_WINDOW, lock_run=LOCK_RUN_RESET, lock_changes=LOCK_CHANGES_RESET):
        self.lock_window = lock_window
        self.lock_run = lock_run
        self.lock_changes = lock_changes

    def detector(self):
        return LockDetect(self.lock_window, LOSS_RUN, self.lock_run, self.lock_changes)


# ------------------------------------------------------------------------------
# Rule on recorded decisions
# ------------------------------------------------------------------------------

def _streams(early, edges, near=None):
    early = np.asarray(early)
    edges = np.asarray(edges)
    near = np.zeros(early.shape, dtype=bool) if near is None else np.asarray(near)
    if early.ndim != 1 or early.shape != edges.shape or early.shape != near.shape or early.size == 0:
        raise ValueError("need one edge count and one integrator state for each decision")
    if not np.isin(near, (0, 1)).all():
        raise ValueError("integrator states must be 0 or 1")
    if not np.isin(early, (0, 1)).all():
        raise ValueError("decisions must be 0 or 1")
    if not ((edges >= 0) & (edges <= 15) & (edges == np.round(edges))).all():
        raise ValueError("edge counts must be whole numbers from 0 to 15")
    return early.astype(int), edges.astype(int), near.astype(bool)


def window_verdicts(early, edges, rule=None):
    """Whether each back-to-back window of a tracking record fails the rule.

    Each window starts a fresh detector with the decision and the run that
    come into it, so a run that starts before the window counts, and with the
    integrator off the ends for long enough. A window that passes is followed
    until the run in progress at its end ends, so the record must hold
    lock_run decisions after the last window.
    """
    rule = rule or RuleSettings()
    early, edges, _ = _streams(early, edges)
    width = rule.lock_window
    verdicts = []
    for start in range(width, early.size - width - rule.lock_run, width):
        detector = rule.detector()
        detector.hold_count = detector.rail_hold
        detector.last_early = bool(early[start - 1])
        run = 1
        while run < start and early[start - 1 - run] == early[start - 1]:
            run += 1
        detector.run_length = min(run, RUN_MAX)
        index = start
        while index < start + width or detector.pending:
            detector.clock(False, bool(early[index]), True, int(edges[index]))
            index += 1
        verdicts.append(not detector.lock)
    if not verdicts:
        raise ValueError("record of %d decisions holds no whole window after the first" % early.size)
    return verdicts


def window_failures(early, edges, rule=None):
    """Windows that fail the rule, and windows tried, over back-to-back windows of a tracking record."""
    verdicts = window_verdicts(early, edges, rule)
    return sum(verdicts), len(verdicts)


def repeat_failures(verdicts):
    """Windows that fail right after a failed window, and failed windows that have a successor."""
    pairs = list(zip(verdicts[:-1], verdicts[1:]))
    return sum(first and second for first, second in pairs), sum(first for first, _ in pairs)


def false_flags(early, edges, rule=None, near=None):
    """Lock flags that the rule raises along a record, starting again after each, and the windows it spans.

    near tells at each decision whether the integrator lies within the lock
    rule's guard of an end. The detector starts with the integrator off the
    ends for the whole hold, so that only the record's own integrator states
    hold the flag back. Each flag restarts the detector at once, so the loss
    that an end gives a locked loop never acts here.
    """
    rule = rule or RuleSettings()
    early, edges, near = _streams(early, edges, near)
    detector = rule.detector()
    detector.hold_count = detector.rail_hold
    flags = 0
    for decision, count, close in zip(early, edges, near):
        detector.clock(False, bool(decision), True, int(count), railed=False, close=bool(close))
        if detector.lock:
            flags += 1
            detector.lock = False
            detector._restart()
    return flags, early.size / rule.lock_window


# ------------------------------------------------------------------------------
# Model records
# ------------------------------------------------------------------------------

def _loop(table, sources, edges, divide, seed, cycles, logic=None, band=None, code=None, phase=None):
    length = _next_power_of_two(cycles)
    drift, offsets = noise_inputs(sources, edges, divide / REFERENCE_PERIOD, REFERENCE_PERIOD, length, seed)
    if logic is None:
        logic, band, code, _ = calibrated_logic(table, divide)
    plant = Plant(table, divide, REFERENCE_PERIOD, band=band, code=code,
                  phase=start_phase(True) if phase is None else phase,
                  drift=summed(drift, length), offsets=summed(offsets, length))
    return SampledLoop(logic, plant, count_delay=count_delay(seed))


def _seen(result, start):
    """Decisions as the logic takes them (one cycle late), edge counts and the integrator near an end, from start on."""
    near = near_end(np.floor(result["integrator"]).astype(int))
    return result["early"][start - 1:-1], result["edges"][start:], near[start - 1:-1]


def steady_record(tables, sources, edges, divide, seed, cycles=STEADY_CYCLES, settle=STEADY_SETTLE):
    """Decisions and edge counts in tracking after settle, from the calibrated start."""
    table = rate_table(tables, divide)
    result = _loop(table, sources, edges, divide, seed, settle + cycles).run(settle + cycles)
    if not result["tracking"][settle:].all():
        raise LoopNotLocked("N = %d: the loop left tracking after %d cycles" % (divide, settle))
    early, edges, near = _seen(result, settle)
    if near.any():
        raise ValueError("N = %d: the integrator came within the lock rule's guard of an end in steady lock" % divide)
    return early, edges


def slip_records(tables, sources, edges, divide, seed, cycles=SLIP_CYCLES, end_cycles=END_CYCLES):
    """Tracking records of loops that slip, by name, each with its own noise seed from seed on.

    A frequency step of 1/P at the start of tracking slips every P cycles
    while the tracking integrator follows it. The DAC held at an end has the
    integrator preset there and the target beyond that end by the error
    given, for end_cycles. The last case has the target 6 % beyond the
    preset band's top, outside the capture range.
    """
    table = rate_table(tables, divide)
    target = divide / REFERENCE_PERIOD
    records = {}

    seeds = iter(range(seed, seed + len(SLIP_PERIODS) + len(END_ERRORS) + 1))
    for period in SLIP_PERIODS:
        loop = _loop(table, sources, edges, divide, next(seeds), 2 * cycles)
        while not loop.logic.tracking:
            loop.step()
        loop.plant.table = loop.plant.table.stepped(1 + 1 / period)
        records["step_%d" % period] = _seen(loop.run(cycles + 1), 1)

    _, band, _, gain = calibrated_logic(table, divide)
    kp_acq, kp_track, ki_track = plan_gains(gain, target)
    for end, error in END_ERRORS:
        beyond = target * ((1 - error) if end else (1 + error)) / table.frequency(band, end)
        logic = LoopLogic(kp_acq, kp_track, ki_track, DWELL, LOCK_WINDOW, LOSS_RUN, units(end), band_preset=band)
        loop = _loop(table.stepped(beyond), sources, edges, divide, next(seeds), end_cycles, logic, band, end)
        result = loop.run(end_cycles)
        start = int(np.argmax(result["tracking"]))
        if not result["tracking"][start]:
            raise ValueError("N = %d: the loop held at code %d never reached tracking" % (divide, end))
        records["end%d_%g" % (end, error)] = _seen(result, max(start, 1))

    short = target / ((1 + BEYOND) * table.frequency(band, 1023))
    loop = _loop(table, sources, edges, divide, next(seeds), 2 * cycles)
    loop.plant.table = table.stepped(short)
    result = loop.run(2 * cycles)
    start = int(np.argmax(result["tracking"]))
    if not result["tracking"][start]:
        raise ValueError("N = %d: the loop beyond its capture range never reached tracking" % divide)
    records["beyond"] = _seen(result, max(start, 1))
    return records


# ------------------------------------------------------------------------------
# Rates
# ------------------------------------------------------------------------------

def lock_rates(tables, sources, edges, divide, seed=1, rule=None, steady_cycles=STEADY_CYCLES,
               slip_cycles=SLIP_CYCLES, end_cycles=END_CYCLES):
    """Missed-lock rate in steady lock and false flags over the slipping loops, at one rate.

    The slipping loops take the seeds after seed, so that each record has
    its own noise.
    """
    rule = rule or RuleSettings()
    verdicts = window_verdicts(*steady_record(tables, sources, edges, divide, seed, steady_cycles), rule)
    repeated, followed = repeat_failures(verdicts)
    flags, slip_windows, flagged, slips = 0, 0.0, [], 0
    records = slip_records(tables, sources, edges, divide, seed + 1, slip_cycles, end_cycles)
    for name, (early, counts, near) in records.items():
        count, spanned = false_flags(early, counts, rule, near)
        total = np.cumsum(counts.astype(int) - 1)
        slips += int(total.max() - total.min())
        flags += count
        slip_windows += spanned
        if count:
            flagged.append(name)
    missed = sum(verdicts)
    return {"missed": missed, "windows": len(verdicts), "missed_rate": missed / len(verdicts),
            "repeat_rate": repeated / followed if followed else None, "repeated": repeated, "followed": followed,
            "false_flags": flags, "slip_windows": slip_windows, "false_rate": flags / slip_windows,
            "flagged": flagged, "slip_starts": len(records), "slips": slips}

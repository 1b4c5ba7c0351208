# ==============================================================================
# loop.py  Sampled loop closed around the plant
# ==============================================================================

import math

import numpy as np

from .logic import LOAD_EDGES, UNIT, units

ACQUISITION_STEP = 0.01
TRACKING_STEP    = 2.0e-5
TRACKING_RATIO   = 128

LOGIC_RECORDS = ("code", "integrator", "capturing", "gear", "tracking", "lock", "loss", "loss_event")
RECORDS       = ("time", "phase_error", "early", "edges") + LOGIC_RECORDS
SYNC_EDGES    = 3


def plan_gains(gain, frequency):
    """kp_acq, kp_track and ki_track in Q10.14 units for a DCO gain in Hz/LSB at frequency."""
    if not gain > 0 or not frequency > 0:
        raise ValueError("gain and frequency must be positive")
    kp_acq = units(ACQUISITION_STEP * frequency / gain)
    kp_track = units(TRACKING_STEP * frequency / gain)
    return kp_acq, kp_track, kp_track // TRACKING_RATIO


class SampledLoop:
    """LoopLogic closed around a Plant, one reference cycle per step.

    At reference edge n the detector decides d(n) and the logic takes d(n-1),
    which the detector retimed on the falling edge between. The new code holds
    for the next reference period. The edge counter's synchroniser makes the
    divider edges of one cycle reach the logic two edges after they are
    sampled, as in the RTL. The loop starts from reset release unless
    release is false, in which case the logic goes on from its present state.
    The counter samples count_delay seconds after the reference edge, for
    the clock-to-q of its Gray count and the logic's clock tree.
    """

    def __init__(self, logic, plant, release=True, count_delay=0.0):
        if not 0 <= count_delay < plant.reference_period:
            raise ValueError("count delay must lie within one reference period, got %r" % count_delay)
        self.logic = logic
        self.plant = plant
        self.count_delay = count_delay
        self.retimed = 0
        self.load_edges = 0
        self.counts = [self._count()] * SYNC_EDGES
        if release:
            self.release()

    def _count(self):
        """Divider rising edges so far, as the counter samples them."""
        return self.plant.turns + math.floor(self.plant.phase
                                             + self.count_delay * self.plant.frequency / self.plant.divide)

    def release(self):
        """Reset the logic, so that the next two edges load the presets."""
        self.logic.reset()
        self.plant.set_setting(self.logic.band, self.logic.code)
        self.load_edges = LOAD_EDGES

    def step(self):
        early = self.plant.decide()
        error = self.plant.phase_error()
        edges = (self.counts[1] - self.counts[0]) & 0xF
        self.counts = self.counts[1:] + [self._count()]

        if self.load_edges:
            self.logic.load()
            self.load_edges -= 1
        else:
            self.logic.step(self.retimed, edges)
        self.retimed = early

        record = {name: getattr(self.logic, name) for name in LOGIC_RECORDS}
        record.update(time=self.plant.now, phase_error=error, early=early, edges=edges)
        self.plant.set_setting(self.logic.band, self.logic.code)
        self.plant.advance_cycle()
        return record

    def run(self, cycles):
        """Arrays over the cycles, each value taken at its reference edge, integrator in LSB."""
        records = [self.step() for _ in range(cycles)]
        result = {name: np.array([record[name] for record in records]) for name in RECORDS}
        result["integrator"] = result["integrator"] / UNIT
        return result

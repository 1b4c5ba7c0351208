# ==============================================================================
# logic.py  Bit-true loop filter, gears, sigma-delta and lock
# ==============================================================================

# Q10.14 code domain, register widths and limits as in the RTL
GAIN_WIDTH         = 22
FRACTION_BITS      = 14
UNIT               = 1 << FRACTION_BITS
RESIDUE_MASK       = UNIT - 1
CODE_RESET         = 512
INTEGRATOR_MAX     = 0xFFFFFF
LEVEL_MAX          = 0xFFC000
LAST_HALVING       = 14
KI_TAPER_RESET     = 3
RUN_MAX            = 0x1FFF
WINDOW_MAX         = 0x1FF
CHANGES_MAX        = 0xFF
LOCK_RUN_RESET     = 48
LOCK_CHANGES_RESET = 6
LOCK_CHANGES_FLOOR = 5
RAIL_HOLD          = 128
LOCK_TIMEOUT       = 4096
RAIL_CODES         = (0, 1023)
END_GUARD          = 16
CAPTURE_LAST       = 255
CAPTURE_STEPS      = 3
BAND_RESET         = 16
NSEL_RESET         = 2
LOAD_EDGES         = 2


def units(lsb):
    """Q10.14 register value nearest to a number of code LSBs."""
    return int(round(lsb * UNIT))


def _field(value, bits, name):
    if value != int(value) or not 0 <= value < 1 << bits:
        raise ValueError("%s = %r does not fit in %d bits" % (name, value, bits))
    return int(value)


def near_end(code):
    """Whether an integrator code (or each of an array of them) lies within END_GUARD codes of an end."""
    return (code < END_GUARD) | (code >= 1024 - END_GUARD)


def step_clamped(value, gain, down, ceiling):
    wide = max(value - gain, 0) if down else value + gain
    return min(wide, ceiling)


# ------------------------------------------------------------------------------
# Modules
# ------------------------------------------------------------------------------

class GearShift:
    def __init__(self, kp_acq, kp_track, ki_track, dwell, capture=True, ki_taper=KI_TAPER_RESET):
        self.capture = bool(capture)
        self.kp_acq = _field(kp_acq, GAIN_WIDTH, "kp_acq")
        self.kp_track = _field(kp_track, GAIN_WIDTH, "kp_track")
        self.ki_track = _field(ki_track, GAIN_WIDTH, "ki_track")
        self.dwell = _field(dwell, 8, "dwell")
        self.ki_taper = _field(ki_taper, 3, "ki_taper")
        self.reset()

    def reset(self):
        self.kp = 0
        self.ki = 0
        self.gear = 0
        self.tracking = False
        self.dwell_count = 0
        self.capturing = False
        self.capture_count = 0
        self.capture_steps = 0
        self.decided = False
        self.last_early = False

    def parked(self, early):
        """Whether this decision is a capture's 256th equal one while integrator steps remain."""
        return (self.capturing and self.decided and early == self.last_early
                and self.capture_count == CAPTURE_LAST and self.capture_steps != CAPTURE_STEPS)

    def ki_for(self, early):
        """The Ki that the integrator takes at this decision: Kp once on a parked capture."""
        return self.kp if self.parked(early) else self.ki

    def clock(self, load, restart, early):
        if load or restart:
            self.kp = self.kp_acq
            self.ki = 0 if self.capture else self.kp_acq >> 4
            self.gear = 0
            self.tracking = False
            self.dwell_count = 0
            self.capturing = self.capture
            self.capture_count = 0
            self.capture_steps = 0
            self.decided = False
            self.last_early = False
            return

        # Phase capture, integrator held until the first sign change; every
        # 256 equal decisions it takes one Kp step, and after CAPTURE_STEPS
        # steps the gears start
        if self.capturing:
            if self.parked(early):
                self.capture_steps += 1
            elif (self.decided and early != self.last_early) or self.capture_count == CAPTURE_LAST:
                self.capturing = False
                self.ki = self.kp >> 4
            self.decided = True
            self.last_early = early
            self.capture_count = (self.capture_count + 1) & 0xFF
            return

        if self.tracking:
            return
        if self.dwell_count != (self.dwell - 1) & 0xFF:
            self.dwell_count = (self.dwell_count + 1) & 0xFF
            return

        # Ki quarters on the halvings that bring Kp within 2^ki_taper of the
        # tracking Kp, and never falls below the tracking Ki
        halved = self.kp >> 1
        halve = halved > self.kp_track and self.gear < LAST_HALVING
        taper = halved <= self.kp_track << self.ki_taper
        self.dwell_count = 0
        self.gear = (self.gear + 1) & 0xF
        if halve:
            self.kp = halved
            self.ki = max(self.ki >> 2, self.ki_track) if taper else halved >> 4
        else:
            self.kp = self.kp_track
            self.ki = self.ki_track
            self.tracking = True


class PiFilter:
    def __init__(self, integrator_preset, code_reset=CODE_RESET):
        self.integrator_preset = _field(integrator_preset, 24, "integrator_preset")
        self.code_reset = _field(code_reset, 10, "code_reset")
        self.reset()

    def reset(self):
        self.integrator = self.code_reset << FRACTION_BITS

    def integrator_next(self, early, ki):
        return step_clamped(self.integrator, ki, early, INTEGRATOR_MAX)

    def level(self, load, early, kp, ki):
        if load:
            return min(self.integrator_preset, LEVEL_MAX)
        return step_clamped(self.integrator_next(early, ki), kp, early, LEVEL_MAX)

    def clock(self, load, early, ki):
        self.integrator = self.integrator_preset if load else self.integrator_next(early, ki)


class SigmaDelta:
    def __init__(self, code_reset=CODE_RESET):
        self.code_reset = _field(code_reset, 10, "code_reset")
        self.reset()

    def reset(self):
        self.code = self.code_reset
        self.residue = 0

    def clock(self, clear, level):
        total = level + (0 if clear else self.residue)
        self.code = total >> FRACTION_BITS
        self.residue = 0 if clear else total & RESIDUE_MASK

    @property
    def unary(self):
        return (1 << (self.code >> 5)) - 1

    @property
    def binary(self):
        return self.code & 0x1F


class LockDetect:
    def __init__(self, lock_window, loss_run, lock_run=LOCK_RUN_RESET, lock_changes=LOCK_CHANGES_RESET,
                 rail_hold=RAIL_HOLD):
        self.lock_window = _field(lock_window, 9, "lock_window")
        self.loss_run = _field(loss_run, 13, "loss_run")
        self.lock_run = _field(lock_run, 9, "lock_run")
        self.lock_changes = _field(lock_changes, 8, "lock_changes")
        self.rail_hold = _field(rail_hold, 10, "rail_hold")
        self.reset()

    def reset(self):
        self.last_early = False
        self.run_length = 0
        self.hold_count = 0
        self.timeout_count = 0
        self._restart()
        self.lock = False
        self.loss = False

    def _restart(self):
        self.window_count = 0
        self.changes = 0
        self.pending = False
        self.drift = 0
        self.drift_low = 0
        self.drift_high = 0

    def run_next(self, early):
        if early != self.last_early:
            return 1
        return min(self.run_length + 1, RUN_MAX)

    def _drift_next(self, edges):
        drift_next = self.drift + edges - 1
        slipped = drift_next - self.drift_low >= 2 or self.drift_high - drift_next >= 2
        return drift_next, slipped

    def loss_event(self, early, tracking, edges=1, railed=False):
        _, slipped = self._drift_next(_field(edges, 4, "edges"))
        timed_out = not self.lock and self.timeout_count == LOCK_TIMEOUT - 1
        dropped = self.lock and (slipped or railed)
        return bool(tracking and (self.run_next(early) >= self.loss_run or timed_out or dropped))

    def _track_drift(self, drift_next):
        self.drift = drift_next
        self.drift_low = min(self.drift_low, drift_next)
        self.drift_high = max(self.drift_high, drift_next)

    def clock(self, clear, early, tracking, edges=1, railed=False, close=None):
        """One edge; railed is the integrator at an end, close within END_GUARD codes of one (railed if None)."""
        if clear:
            self.reset()
            return
        close = railed if close is None else close
        edges = _field(edges, 4, "edges")
        loss_event = self.loss_event(early, tracking, edges, railed)
        run_next = self.run_next(early)

        # Window of decisions with no long run of equal decisions, enough sign
        # changes, the divider edges less the reference cycles within two
        # adjacent values and the integrator END_GUARD codes or more off both
        # ends. A window that passes raises the flag when the run in progress
        # at its end ends. Once locked, only the ends drop the flag.
        changed = early != self.last_early
        changes_next = min(self.changes + (changed and self.window_count != 0), CHANGES_MAX)
        drift_next, slipped = self._drift_next(edges)
        broken = run_next > self.lock_run or slipped or close
        window_end = self.window_count == (self.lock_window - 1) & WINDOW_MAX
        hold_done = self.hold_count >= self.rail_hold

        self.run_length = run_next
        self.last_early = early
        self.hold_count = 0 if close else min(self.hold_count + 1, self.rail_hold)
        self.timeout_count = (self.timeout_count + 1) & (LOCK_TIMEOUT - 1) if tracking and not self.lock else 0

        if loss_event:
            self.lock = False
            self.loss = True

        # Once locked, the edge sum must stay within two adjacent values
        if self.lock and not loss_event:
            self._track_drift(drift_next)
        elif not tracking or self.lock or loss_event or broken:
            self._restart()
        elif self.pending:
            if changed:
                self._restart()
                self.lock = hold_done
            else:
                self._track_drift(drift_next)
        elif window_end and changes_next < self.lock_changes:
            self._restart()
        else:
            self.pending = window_end
            self.window_count += not window_end
            self.changes = changes_next
            self._track_drift(drift_next)


# ------------------------------------------------------------------------------
# Logic top
# ------------------------------------------------------------------------------

class LoopLogic:
    """The loop logic top, one rising ref_clk edge per load() or step().

    Each module class changes its registers only in clock(). The integrator
    and level are in Q10.14 code units, as in the RTL.
    """

    def __init__(self, kp_acq, kp_track, ki_track, dwell, lock_window, loss_run,
                 integrator_preset, band_preset=BAND_RESET, nsel_preset=NSEL_RESET,
                 code_reset=CODE_RESET, capture=True, lock_run=LOCK_RUN_RESET,
                 lock_changes=LOCK_CHANGES_RESET, ki_taper=KI_TAPER_RESET):
        self.band_preset = _field(band_preset, 5, "band_preset")
        self.nsel_preset = _field(nsel_preset, 2, "nsel_preset")
        self.gears = GearShift(kp_acq, kp_track, ki_track, dwell, capture, ki_taper)
        self.filter = PiFilter(integrator_preset, code_reset)
        self.modulator = SigmaDelta(code_reset)
        self.detector = LockDetect(lock_window, loss_run, lock_run, lock_changes)
        self.reset()

    def reset(self):
        """Asynchronous reset."""
        self.gears.reset()
        self.filter.reset()
        self.modulator.reset()
        self.detector.reset()
        self.band = BAND_RESET
        self.nsel = NSEL_RESET
        self.level = self.filter.integrator
        self.loss_event = False

    def load(self):
        """One preset load edge, as on each of the two edges after reset release."""
        return self._clock(True, False, 1)

    def step(self, early, edges=1):
        """One decision edge, with the divider edges the counter saw in its cycle; returns the new code."""
        return self._clock(False, bool(early), edges)

    def _clock(self, load, early, edges):
        kp, ki, tracking = self.gears.kp, self.gears.ki_for(early), self.gears.tracking

        # Edge inputs
        code = self.filter.integrator >> FRACTION_BITS
        railed, close = code in RAIL_CODES, near_end(code)
        self.loss_event = self.detector.loss_event(early, tracking, edges, railed)
        self.level = self.filter.level(load, early, kp, ki)

        # Registers
        self.filter.clock(load, early, ki)
        self.modulator.clock(load, self.level)
        self.detector.clock(load, early, tracking, edges, railed, close)
        self.gears.clock(load, self.loss_event, early)
        if load:
            self.band = self.band_preset
            self.nsel = self.nsel_preset
        return self.code

    # --------------------------------------------------------------------------
    # Outputs
    # --------------------------------------------------------------------------

    code = property(lambda self: self.modulator.code)
    unary = property(lambda self: self.modulator.unary)
    binary = property(lambda self: self.modulator.binary)
    integrator = property(lambda self: self.filter.integrator)
    kp = property(lambda self: self.gears.kp)
    ki = property(lambda self: self.gears.ki)
    gear = property(lambda self: self.gears.gear)
    tracking = property(lambda self: self.gears.tracking)
    capturing = property(lambda self: self.gears.capturing)
    lock = property(lambda self: self.detector.lock)
    loss = property(lambda self: self.detector.loss)

    def state(self):
        """Every output register and the edge's level and loss_event, as integers."""
        names = ("code", "unary", "binary", "band", "nsel", "integrator", "level", "kp", "ki",
                 "gear", "tracking", "lock", "loss", "loss_event")
        return {name: int(getattr(self, name)) for name in names}

# ==============================================================================
# test_model_logic.py  Bit-true loop logic and the closed sampled loop
# ==============================================================================

import pathlib
import random
import shutil
import subprocess

import numpy as np
import pytest

from mikstrobeclock.model import UNIT, DcoTable, LoopLogic, Plant, SampledLoop, plan_gains, units
from mikstrobeclock.model.logic import LOCK_TIMEOUT, RAIL_HOLD, LockDetect

ROOT = pathlib.Path(__file__).resolve().parent.parent

# Gains of the plan at K/f = 1.17e-4 per LSB
KP_ACQ   = 1400342
KP_TRACK = 2801
KI_TRACK = 21


def released(**settings):
    """Logic after reset release and its two load edges."""
    values = dict(kp_acq=KP_ACQ, kp_track=KP_TRACK, ki_track=KI_TRACK, dwell=16, lock_window=64,
                  loss_run=96, integrator_preset=units(512))
    values.update(settings)
    logic = LoopLogic(**values)
    logic.load()
    logic.load()
    return logic


def alternate(logic, count):
    for n in range(count):
        logic.step(n % 2)


def end_capture(logic, first=0):
    """One decision of each sign, which ends the phase capture."""
    codes = [logic.step(first), logic.step(1 - first)]
    assert not logic.capturing
    return codes


# ------------------------------------------------------------------------------
# Filter and sigma-delta
# ------------------------------------------------------------------------------

def test_first_decisions_after_load():
    logic = released(kp_acq=16 * UNIT, dwell=255)
    assert (logic.code, logic.integrator, logic.kp, logic.ki, logic.capturing) == \
        (512, 512 * UNIT, 16 * UNIT, 0, True)
    assert logic.step(0) == 528 and logic.integrator == 512 * UNIT
    assert logic.step(1) == 496 and logic.integrator == 512 * UNIT
    assert (logic.ki, logic.capturing) == (UNIT, False)
    assert logic.step(0) == 529 and logic.integrator == 513 * UNIT
    assert logic.step(1) == 496 and logic.integrator == 512 * UNIT


def test_one_lsb_kp_carries_the_sixteenth_steps():
    # Ki = 1/16 LSB, so the residue sums 1, 3, 6, 10, 15, 21 sixteenths and carries on the sixth
    logic = released(kp_acq=UNIT, dwell=255)
    assert end_capture(logic) == [513, 511] and logic.modulator.residue == 0
    assert [logic.step(0) for _ in range(6)] == [513, 513, 513, 513, 513, 514]
    assert logic.integrator == units(512 + 6 / 16)
    assert logic.modulator.residue == units(5 / 16)


def test_load_takes_the_presets():
    logic = LoopLogic(KP_ACQ, KP_TRACK, KI_TRACK, 16, 64, 96, units(300.25), band_preset=9, nsel_preset=0)
    assert (logic.code, logic.band, logic.nsel, logic.kp) == (512, 16, 2, 0)
    logic.load()
    assert (logic.code, logic.band, logic.nsel) == (300, 9, 0)
    assert (logic.integrator, logic.kp, logic.ki, logic.gear, logic.capturing) == \
        (units(300.25), KP_ACQ, 0, 0, True)


def test_load_clears_the_residue():
    logic = released(kp_acq=0, kp_track=0, ki_track=0, integrator_preset=units(300.875))
    logic.step(0)
    assert logic.modulator.residue == units(0.875)
    logic.load()
    assert (logic.code, logic.modulator.residue) == (300, 0)


def test_load_limits_the_level_but_not_the_integrator():
    logic = released(integrator_preset=0xFFFFFF)
    assert (logic.code, logic.integrator, logic.level) == (1023, 0xFFFFFF, 0xFFC000)


def test_saturation_at_the_bottom():
    logic = released(kp_acq=64 * UNIT, dwell=255, integrator_preset=3 * UNIT)
    assert end_capture(logic) == [67, 0] and logic.integrator == 3 * UNIT
    codes = [logic.step(1) for _ in range(40)]
    assert codes == sorted(codes, reverse=True)
    assert (logic.integrator, logic.code) == (0, 0)
    assert logic.step(0) == 68 and logic.integrator == 4 * UNIT


def test_saturation_at_the_top():
    logic = released(kp_acq=64 * UNIT, dwell=255, integrator_preset=1020 * UNIT)
    assert end_capture(logic, first=1) == [956, 1023] and logic.integrator == 1020 * UNIT
    codes = [logic.step(0) for _ in range(40)]
    assert codes == sorted(codes)
    assert (logic.integrator, logic.code) == (0xFFFFFF, 1023)
    assert logic.step(1) == 955 and logic.integrator == 0xFFFFFF - 4 * UNIT


@pytest.mark.parametrize("lsb", [511.25, 300 + 4915 / UNIT, 0.5, 1022.75, 1023.5])
def test_sigma_delta_average(lsb):
    logic = released(kp_acq=0, kp_track=0, ki_track=0, integrator_preset=units(lsb))
    codes = []
    for n in range(1024):
        codes.append(logic.step(n % 2))
    expected = min(lsb, 1023.0)
    assert np.mean(codes) == pytest.approx(expected, abs=1 / 1024)
    assert set(codes) <= {int(expected), int(expected) + 1}


def test_thermometer_and_binary_lines():
    logic = released(integrator_preset=units(555))
    assert (logic.unary, logic.binary) == ((1 << 17) - 1, 11)
    assert LoopLogic(0, 0, 0, 1, 64, 96, 0).unary == 0xFFFF


# ------------------------------------------------------------------------------
# Gears
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("kp_track, halvings", [(1 << 16, 3), ((1 << 16) - 1, 4)])
def test_gear_sequence_with_dwell_2(kp_track, halvings):
    logic = released(kp_acq=1 << 20, kp_track=kp_track, ki_track=5, dwell=2, ki_taper=0)
    seen = [(logic.gear, logic.kp, logic.ki, logic.tracking)]
    for early in [0, 1] + [0] * (2 * (halvings + 1)):
        logic.step(early)
        seen.append((logic.gear, logic.kp, logic.ki, logic.tracking))

    expected = [(0, 1 << 20, 0, False)] * 2 + [(0, 1 << 20, 1 << 16, False)]
    for gear in range(1, halvings + 1):
        expected += [expected[-1], (gear, 1 << (20 - gear), 1 << (16 - gear), False)]
    expected += [expected[-1], (halvings + 1, kp_track, 5, True)]
    assert seen == expected


@pytest.mark.parametrize("ki_taper, ki_track, kis", [
    (0, 5, [1 << 15, 1 << 14, 1 << 13]),
    (1, 5, [1 << 15, 1 << 14, 1 << 12]),
    (2, 5, [1 << 15, 1 << 13, 1 << 11]),
    (3, 5, [1 << 14, 1 << 12, 1 << 10]),
    (7, 5, [1 << 14, 1 << 12, 1 << 10]),
    (3, 1 << 13, [1 << 14, 1 << 13, 1 << 13]),
])
def test_ki_quarters_within_the_taper(ki_taper, ki_track, kis):
    logic = released(kp_acq=1 << 20, kp_track=1 << 16, ki_track=ki_track, dwell=1, ki_taper=ki_taper)
    end_capture(logic)
    seen = []
    for _ in range(4):
        logic.step(0)
        seen.append((logic.kp, logic.ki, logic.tracking))
    assert seen == [(1 << 19, kis[0], False), (1 << 18, kis[1], False), (1 << 17, kis[2], False),
                    (1 << 16, ki_track, True)]


def test_plan_gains_taper_the_last_three_gears():
    logic = released(dwell=1)
    end_capture(logic)
    ratios = []
    while not logic.tracking:
        logic.step(0)
        ratios.append(logic.kp / logic.ki)
    assert [round(ratio) for ratio in ratios] == [16, 16, 16, 16, 16, 32, 64, 130, 133]
    assert KP_TRACK >> 3 < KP_ACQ >> 6 <= KP_TRACK << 3 < KP_ACQ >> 5


def test_halving_stops_at_gear_14():
    logic = released(kp_acq=1 << 21, kp_track=1, ki_track=1, dwell=1)
    end_capture(logic)
    assert (logic.gear, logic.kp, logic.ki) == (0, 1 << 21, 1 << 17)
    for _ in range(14):
        logic.step(0)
    assert (logic.gear, logic.kp, logic.ki, logic.tracking) == (14, 1 << 7, 1 << 3, False)
    logic.step(0)
    assert (logic.gear, logic.kp, logic.ki, logic.tracking) == (15, 1, 1, True)


def test_plan_gains_shift_in_nine_steps():
    assert plan_gains(1.17e-4, 1.0) == (KP_ACQ, KP_TRACK, KI_TRACK)
    logic = released()
    cycles, captured = 0, None
    while not logic.tracking:
        logic.step(cycles % 2)
        cycles += 1
        if captured is None and not logic.capturing:
            captured = cycles
    assert (captured, cycles - captured, logic.gear, logic.kp, logic.ki) == (2, 144, 9, KP_TRACK, KI_TRACK)


@pytest.mark.parametrize("first, held_code, end_code, after, integrator", [
    (1, 496, 528, [(529, 0, 1), (530, 0, 2), (531, 0, 3), (532, 1, 0)], 516),
    (0, 528, 496, [(495, 0, 1), (494, 0, 2), (493, 0, 3), (492, 1, 0)], 508),
])
def test_capture_holds_the_integrator_until_the_first_sign_change(first, held_code, end_code, after, integrator):
    logic = released(kp_acq=16 * UNIT, dwell=4)

    # The first decision only arms the sign-change detector, even when it
    # differs from the cleared last decision
    for _ in range(20):
        assert logic.step(first) == held_code
        assert (logic.integrator, logic.ki, logic.gear, logic.gears.dwell_count, logic.capturing) == \
            (512 * UNIT, 0, 0, 0, True)

    # Ki is set on the edge of the change and acts from the next one
    assert logic.step(1 - first) == end_code
    assert (logic.integrator, logic.kp, logic.ki, logic.gear, logic.capturing) == \
        (512 * UNIT, 16 * UNIT, UNIT, 0, False)

    # The dwell counts from the end of the capture
    seen = []
    for _ in range(4):
        logic.step(1 - first)
        seen.append((logic.code, logic.gear, logic.gears.dwell_count))
    assert seen == after
    assert (logic.integrator, logic.kp, logic.ki) == (integrator * UNIT, 8 * UNIT, UNIT // 2)


@pytest.mark.parametrize("decision, sign", [(0, 1), (1, -1)])
def test_parked_capture_steps_the_integrator_by_kp(decision, sign):
    logic = released(kp_acq=16 * UNIT, dwell=4)
    integrators, codes = [], []
    for _ in range(1024):
        codes.append(logic.step(decision))
        integrators.append(logic.integrator // UNIT)
        if len(integrators) < 1024:
            assert logic.capturing and logic.ki == 0

    # One Kp step in the decisions' direction at the 256th, 512th and 768th
    # equal decision, the proportional step on top, and none at the 1024th
    for decisions, integrator in ((255, 512), (256, 528), (511, 528), (512, 544), (768, 560), (1024, 560)):
        assert integrators[decisions - 1] == 512 + sign * (integrator - 512), decisions
    assert codes[255] == 512 + sign * 32 and codes[767] == 512 + sign * 64
    assert (logic.capturing, logic.ki, logic.gear) == (False, UNIT, 0)


def test_parked_capture_ends_on_a_sign_change_after_a_step():
    logic = released(kp_acq=16 * UNIT, dwell=4)
    for _ in range(300):
        logic.step(1)
    assert logic.capturing and logic.integrator == 496 * UNIT
    logic.step(0)
    assert (logic.capturing, logic.integrator, logic.ki) == (False, 496 * UNIT, UNIT)


# ------------------------------------------------------------------------------
# Lock and loss
# ------------------------------------------------------------------------------

def tracking_logic(**settings):
    logic = released(dwell=8, **settings)
    end_capture(logic)
    alternate(logic, 71)
    assert not logic.tracking
    logic.step(1)
    assert logic.tracking and not logic.lock
    return logic


def window(logic, changes, length=64, edges=None, end_run=True):
    """length decisions with changes sign changes after the first, the last ones in one run.

    With end_run, one more decision ends that run, which raises the flag
    when the window passed.
    """
    first = logic.detector.last_early
    decisions = [first ^ (n % 2) for n in range(changes + 1)]
    decisions += [decisions[-1]] * (length - len(decisions))
    decisions += [decisions[-1] ^ 1] if end_run else []
    for n, decision in enumerate(decisions):
        logic.step(decision, 1 if edges is None else edges[n % len(edges)])


def test_lock_takes_lock_changes_sign_changes():
    logic = tracking_logic(lock_changes=10, lock_run=60)
    window(logic, 9, end_run=False)
    assert not logic.lock and not logic.detector.pending
    window(logic, 10)
    assert logic.lock


def test_lock_rises_when_the_run_at_the_window_end_ends():
    logic = tracking_logic(lock_changes=0)
    for _ in range(64):
        logic.step(logic.detector.last_early ^ 1)
    assert not logic.lock and logic.detector.pending and logic.detector.window_count == 63
    for _ in range(5):
        logic.step(logic.detector.last_early)
    assert not logic.lock and logic.detector.pending
    logic.step(logic.detector.last_early ^ 1)
    assert logic.lock


@pytest.mark.parametrize("trailing, locked", [(48, True), (49, False)])
def test_the_run_at_the_window_end_must_end_within_lock_run(trailing, locked):
    logic = tracking_logic(lock_run=48)
    decisions = [logic.detector.last_early ^ 1 ^ (n % 2) for n in range(63)]
    decisions += [decisions[-1] ^ 1] * trailing + [decisions[-1]]
    for decision in decisions:
        logic.step(decision)
    assert logic.lock == locked


def test_a_slip_while_the_run_at_the_window_end_goes_on_does_not_lock():
    logic = tracking_logic()
    window(logic, 30, end_run=False)
    assert logic.detector.pending
    logic.step(logic.detector.last_early, 2)
    logic.step(logic.detector.last_early, 2)
    logic.step(logic.detector.last_early ^ 1)
    assert not logic.lock


def test_no_lock_with_the_integrator_at_an_end():
    logic = tracking_logic()
    logic.filter.integrator = units(1023.5)
    for _ in range(20):
        window(logic, 30)
    assert logic.integrator >> 14 == 1023 and not logic.lock and logic.detector.window_count == 0


@pytest.mark.parametrize("code, locks", [(1008.0, False), (1007.9, True), (15.9, False), (16.0, True)])
def test_lock_guard_of_16_codes_at_each_end(code, locks):
    logic = tracking_logic(ki_track=0)
    logic.filter.integrator = units(code)
    for _ in range(8):
        window(logic, 30)
    assert logic.lock == locks and logic.integrator == units(code)


def test_lock_held_in_the_guard_until_the_end():
    logic = tracking_logic(ki_track=0)
    logic.filter.integrator = units(1000)
    for _ in range(4):
        window(logic, 30)
    assert logic.lock
    logic.filter.integrator = units(1020)
    window(logic, 30)
    assert logic.lock and not logic.loss
    logic.filter.integrator = units(1023)
    logic.step(0)
    assert logic.loss and not logic.lock


def test_lock_waits_rail_hold_cycles_off_the_ends():
    detector = LockDetect(16, 8000, lock_run=12, lock_changes=5)
    for _ in range(10):
        detector.clock(False, True, True, 1, railed=True)
    for cycle in range(1, 1000):
        detector.clock(False, bool(cycle % 2), True, 1)
        if detector.lock:
            break
    assert RAIL_HOLD < cycle <= RAIL_HOLD + 16 + 2


def test_loss_when_the_integrator_reaches_an_end_in_lock():
    detector = LockDetect(16, 8000, lock_run=12, lock_changes=5)
    for n in range(RAIL_HOLD + 20):
        detector.clock(False, bool(n % 2), True, 1)
    assert detector.lock
    assert not detector.loss_event(True, True, 1, railed=False)
    assert detector.loss_event(True, True, 1, railed=True)
    assert not detector.loss_event(True, False, 1, railed=True)


@pytest.mark.parametrize("edges, lost", [([0, 2], False), ([2, 0], False), ([1], False), ([2], True), ([0], True)])
def test_loss_on_a_slip_in_lock(edges, lost):
    detector = LockDetect(16, 8000, lock_run=12, lock_changes=5, rail_hold=0)
    for n in range(17):
        detector.clock(False, bool(n % 2), True, 1)
    assert detector.lock
    events = 0
    for n in range(6000):
        events += detector.loss_event(bool(n % 2), True, edges[n % len(edges)])
        detector.clock(False, bool(n % 2), True, edges[n % len(edges)])
    assert (events > 0) == lost and detector.lock != lost


@pytest.mark.parametrize("gap", [1, 100, 5000])
def test_a_second_slip_in_lock_is_a_loss_however_late(gap):
    # The counter samples after the edge, so the count is one in lock and a
    # lone slip moves the edge sum by one, which the pair allows
    detector = LockDetect(16, 8000, lock_run=12, lock_changes=5, rail_hold=0)
    for n in range(17):
        detector.clock(False, bool(n % 2), True, 1)
    assert detector.lock
    counts = [2] + [1] * gap + [2]
    events = []
    for n, count in enumerate(counts):
        events.append(detector.loss_event(bool(n % 2), True, count))
        detector.clock(False, bool(n % 2), True, count)
    assert events[-1] and not any(events[:-1]) and not detector.lock


@pytest.mark.parametrize("cycles, lost", [(LOCK_TIMEOUT - 1, False), (LOCK_TIMEOUT, True)])
def test_loss_when_no_flag_rises_within_the_timeout(cycles, lost):
    detector = LockDetect(16, 8000, lock_run=12, lock_changes=5)
    events = []
    for _ in range(cycles):
        events.append(detector.loss_event(True, True))
        detector.clock(False, True, True, 1)
    assert any(events) == lost and events[-1] == lost


@pytest.mark.parametrize("run, locked", [(40, True), (41, False)])
def test_a_run_past_lock_run_starts_a_new_window(run, locked):
    logic = tracking_logic(lock_run=40, lock_changes=4)
    last = logic.detector.last_early
    decisions = [last ^ (n % 2) for n in range(63 - run)]
    decisions += [decisions[-1] ^ 1] * run + [decisions[-1]] * 2
    decisions[-1] ^= 1
    for decision in decisions:
        logic.step(decision)
    assert logic.lock == locked
    assert logic.detector.window_count == (0 if locked else 2)


@pytest.mark.parametrize("edges, locked", [
    ([1], True), ([0, 2], True), ([2, 0], True), ([2, 0, 1, 1, 2, 0], True), ([2, 0, 1, 1, 0, 2], False),
    ([1] * 30 + [2] + [1] * 30 + [0], True),
    ([0, 2] * 10 + [2] + [0, 2] * 10, False), ([2, 0] * 10 + [0] + [2, 0] * 10, False),
    ([1] * 20 + [2] + [1] * 20 + [2], False), ([1] * 20 + [0] + [1] * 20 + [0], False),
    ([0], False), ([3], False), ([15], False),
])
def test_lock_needs_the_edge_sum_within_two_adjacent_values(edges, locked):
    logic = tracking_logic(lock_changes=20)
    window(logic, 30, edges=edges)
    assert logic.lock == locked


def test_a_slip_that_divides_the_window_does_not_lock():
    # Slips every 16 cycles: runs of 8 and one divider edge gained each period
    logic = tracking_logic(lock_changes=6)
    for _ in range(40):
        for n in range(16):
            logic.step(n // 8, 2 if n == 15 else 1)
    assert not logic.lock


def test_loss_on_the_run_of_loss_run_equal_decisions():
    logic = tracking_logic()
    window(logic, 30)
    assert logic.lock

    alternate(logic, 4)
    for _ in range(95):
        logic.step(0)
    assert logic.lock and not logic.loss and not logic.loss_event
    logic.step(0)
    assert logic.loss_event and logic.loss and not logic.lock
    assert (logic.gear, logic.tracking, logic.kp, logic.ki, logic.capturing) == (0, False, KP_ACQ, 0, True)
    logic.step(1)
    assert logic.loss and not logic.loss_event and logic.capturing

    # Loss holds through a relock until the next load
    logic.step(0)
    assert not logic.capturing and logic.ki == KP_ACQ >> 4
    alternate(logic, 72)
    assert logic.tracking and not logic.lock
    window(logic, 30)
    assert logic.lock and logic.loss
    logic.load()
    assert not logic.lock and not logic.loss


def test_no_loss_while_shifting_but_a_run_that_outlasts_it():
    logic = released()
    logic.step(1)
    for _ in range(145):
        logic.step(0)
    assert logic.tracking and not logic.loss and logic.detector.run_length == 145
    logic.step(0)
    assert logic.loss and not logic.tracking


def test_register_fields_are_checked():
    for settings in [dict(kp_acq=1 << 22), dict(dwell=256), dict(lock_window=-1), dict(loss_run=8192),
                     dict(integrator_preset=1 << 24), dict(band_preset=32), dict(kp_track=1.5),
                     dict(lock_run=512), dict(lock_changes=256), dict(ki_taper=8), dict(ki_taper=-1)]:
        with pytest.raises(ValueError):
            released(**settings)


# ------------------------------------------------------------------------------
# RTL against the model
# ------------------------------------------------------------------------------

COLUMNS = ("code", "unary", "binary", "integrator", "level", "kp", "ki", "gear", "tracking",
           "lock", "loss", "loss_event", "modulator.residue", "gears.dwell_count", "gears.capturing",
           "gears.capture_steps", "gears.decided", "gears.last_early", "detector.last_early",
           "detector.run_length", "detector.window_count", "detector.changes", "detector.drift",
           "detector.drift_low", "detector.drift_high", "detector.pending", "detector.hold_count",
           "detector.timeout_count")

INTERNAL = {"modulator": ("residue",),
            "gears": ("dwell_count", "capturing", "capture_steps", "decided", "last_early"),
            "detector": ("last_early", "run_length", "window_count", "changes", "drift", "drift_low",
                         "drift_high", "pending", "hold_count", "timeout_count")}


def registers(logic):
    """Outputs and the internal registers, named by RTL instance and register."""
    state = logic.state()
    for instance, names in INTERNAL.items():
        state.update({"%s.%s" % (instance, name): int(getattr(getattr(logic, instance), name))
                      for name in names})
    return state


def runs(seed, count, longest):
    """Decisions in runs of random length, to reach saturation, lock and loss."""
    generator = random.Random(seed)
    decisions, value = [], 0
    while len(decisions) < count:
        decisions += [value] * generator.choice([1, 1, 1, 2, 3, generator.randint(1, longest)])
        value ^= 1
    return decisions[:count]


def edge_counts(seed, count):
    """Divider edges a cycle: mostly one, toggles of 0 and 2 as in lock, lone slips and stray counts."""
    generator = random.Random(seed)
    counts = []
    while len(counts) < count:
        counts += generator.choice([[1]] * 60 + [[0, 2]] * 8 + [[2, 0]] * 8 + [[2, 1, 0], [0], [2], [3], [15]])
    return counts[:count]


@pytest.mark.parametrize("settings, decisions, edges, locks", [
    (dict(kp_acq=KP_ACQ, kp_track=KP_TRACK, ki_track=KI_TRACK, dwell=4, lock_window=16, loss_run=40,
          lock_run=30, lock_changes=4, integrator_preset=units(511.3), band_preset=7, nsel_preset=1),
     runs(1, 1500, 60), edge_counts(1, 1500), True),
    (dict(kp_acq=(1 << 22) - 1, kp_track=1 << 18, ki_track=1 << 15, dwell=1, lock_window=8, loss_run=12,
          lock_run=6, lock_changes=2, integrator_preset=0xFFFFFF, band_preset=0, nsel_preset=0, ki_taper=7),
     runs(2, 1500, 30), edge_counts(2, 1500), True),
    (dict(kp_acq=5 * UNIT + 77, kp_track=UNIT, ki_track=UNIT // 128, dwell=0, lock_window=0, loss_run=511,
          lock_run=511, lock_changes=255, integrator_preset=units(3.9), band_preset=31, nsel_preset=3),
     runs(3, 1000, 40) + [1] * 600 + runs(5, 400, 40), edge_counts(3, 2000), False),
    (dict(kp_acq=3 * UNIT, kp_track=UNIT // 4, ki_track=UNIT // 512, dwell=3, lock_window=5, loss_run=7,
          lock_run=0, lock_changes=0, integrator_preset=units(700.01), band_preset=12, nsel_preset=2, ki_taper=0),
     runs(4, 1500, 9), [1] * 1500, False),
    (dict(kp_acq=KP_ACQ, kp_track=KP_TRACK, ki_track=KI_TRACK, dwell=2, lock_window=300, loss_run=400,
          lock_run=200, lock_changes=255, integrator_preset=units(400), band_preset=3, nsel_preset=2),
     [n % 2 for n in range(1500)] + [1] * 450 + [n % 2 for n in range(50)], [1] * 2000, True),
    # Lock held for 3,800 cycles with the count toggling, then a slip
    (dict(kp_acq=KP_ACQ, kp_track=KP_TRACK, ki_track=KI_TRACK, dwell=2, lock_window=16, loss_run=8000,
          lock_run=12, lock_changes=5, integrator_preset=units(600), band_preset=3, nsel_preset=2),
     [n % 2 for n in range(5000)], [1] * 3000 + [0, 2] * 500 + [2] + [1] * 999, True),
    # Runs past lock_run until the timeout
    (dict(kp_acq=KP_ACQ, kp_track=KP_TRACK, ki_track=KI_TRACK, dwell=2, lock_window=16, loss_run=8000,
          lock_run=10, lock_changes=5, integrator_preset=units(600), band_preset=3, nsel_preset=2),
     [(n // 20) % 2 for n in range(5000)], [1] * 5000, False),
    # Captures parked for two steps and for all three, each ended by a sign change or the bound
    (dict(kp_acq=KP_ACQ, kp_track=KP_TRACK, ki_track=KI_TRACK, dwell=2, lock_window=16, loss_run=60,
          lock_run=12, lock_changes=5, integrator_preset=units(500), band_preset=3, nsel_preset=2),
     [1] * 600 + [n % 2 for n in range(400)] + [0] * 1100 + [n % 2 for n in range(300)], [1] * 2400, True),
    # Integrator in the lock rule's guard at code 1010, out of it, locked, back through the guard to
    # code 1023 and the loss
    (dict(kp_acq=UNIT // 2, kp_track=UNIT // 8, ki_track=UNIT // 64, dwell=2, lock_window=16, loss_run=8000,
          lock_run=12, lock_changes=5, integrator_preset=units(1010.5), band_preset=3, nsel_preset=2),
     [n % 2 for n in range(600)] + [1] * 300 + [n % 2 for n in range(800)] + [0] * 1200
     + [n % 2 for n in range(1000)], [1] * 3900, True),
])
def test_model_matches_rtl(tmp_path, settings, decisions, edges, locks):
    assert shutil.which("iverilog") is not None, "iverilog is not installed, so the model cannot be held to the RTL"
    sources = sorted(str(path) for path in (ROOT / "rtl").glob("*.sv"))
    bench = tmp_path / "tb.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(bench), *sources,
                    str(ROOT / "tests/rtl/tb_model_compare.sv")], check=True)
    memory = tmp_path / "decisions.mem"
    memory.write_text("".join("%d\n" % d for d in decisions))
    edge_memory = tmp_path / "edges.mem"
    edge_memory.write_text("".join("%x\n" % count for count in edges))
    arguments = ["+%s=%d" % item for item in settings.items() if not item[0].endswith("_preset")
                 or item[0] == "integrator_preset"]
    arguments += ["+decisions=%s" % memory, "+edges=%s" % edge_memory, "+count=%d" % len(decisions)]
    output = subprocess.run(["vvp", "-n", str(bench), *arguments], check=True, capture_output=True,
                            text=True, timeout=60).stdout
    rtl = [[int(field) for field in line.split()] for line in output.splitlines() if line[:1].isdigit()]
    assert len(rtl) == len(decisions) + 2

    logic = LoopLogic(**settings)
    model = []
    for edge in range(len(rtl)):
        if edge < 2:
            logic.load()
        else:
            logic.step(decisions[edge - 2], edges[edge - 2])
        state = registers(logic)
        model.append([state[name] for name in COLUMNS])
    for edge, (rtl_row, model_row) in enumerate(zip(rtl, model)):
        assert dict(zip(COLUMNS, model_row)) == dict(zip(COLUMNS, rtl_row)), "edge %d" % edge

    # The run must have reached the rules it is meant to check
    columns = np.array(model).T
    history = dict(zip(COLUMNS, columns))
    assert history["tracking"].any() and history["loss_event"].any()
    assert np.count_nonzero(np.diff(history["gears.capturing"]) < 0) >= 2
    assert history["lock"].any() == locks


# ------------------------------------------------------------------------------
# Closed loop
# ------------------------------------------------------------------------------

def ladder(middle):
    """32 bands 4 % apart with a 12 % DAC span, band 16 at middle for code 512."""
    points = {}
    for band in range(32):
        centre = middle * 1.04 ** (16 - band)
        points[band] = [(code, centre * (1 + 0.12 * (code - 512) / 1023)) for code in (0, 256, 512, 768, 1023)]
    return DcoTable(points)


# The offsets are half the acquisition Kp step, which is 1 % of the frequency.
# At a whole step the proportional path alone matches the frequency, the phase
# stops moving and the capture does not end.
@pytest.mark.parametrize("offset, phase", [(0.005, 0.0), (-0.005, 0.0), (0.005, 0.02), (-0.005, 0.98)])
def test_loop_settles_on_the_target_code(offset, phase):
    table = ladder(800e6 * (1 + offset))
    kp_acq, kp_track, ki_track = plan_gains(table.secant_gain(16), 800e6)
    logic = LoopLogic(kp_acq, kp_track, ki_track, 16, 64, 96, units(512))
    result = SampledLoop(logic, Plant(table, 16, 20e-9, phase=phase)).run(500)

    # The fast DCO runs early and is pulled down, and the slow one the other way
    assert result["early"][1] == (1 if offset > 0 else 0)
    assert np.sign(result["phase_error"][1]) == -np.sign(offset)
    assert result["code"][2] == (units(512) - kp_acq if offset > 0 else units(512) + kp_acq) // UNIT
    assert result["time"][:3] == pytest.approx([0, 20e-9, 40e-9])

    # Integrator held through the capture, gear schedule from its end
    capturing = result["capturing"]
    captured = 2 + int(np.argmin(capturing[2:]))
    assert capturing[:captured].all() and captured < 20
    assert (result["integrator"][:captured + 1] == 512).all()
    assert abs(result["integrator"][captured + 1] - 512) == (kp_acq >> 4) / UNIT
    assert np.argmax(result["tracking"]) == captured + 144

    target = table.code_for(16, 800e6)
    assert abs(target - 512) > 40
    assert np.mean(result["integrator"][-200:]) == pytest.approx(target, abs=0.05)
    assert np.mean(result["code"][-200:]) == pytest.approx(target, abs=0.05)
    assert np.abs(result["phase_error"][-200:]).max() < 5e-12
    assert result["gear"][-1] == 9 and result["lock"][-1] and not result["loss"].any()


# A preset one whole acquisition Kp off the target: the proportional step
# cancels the frequency error, so the phase parks and the decisions do not
# change until the integrator's Kp step at the 256th equal decision.
@pytest.mark.parametrize("offset, phase", [(0.01, 0.0), (-0.01, 0.0), (0.01, 0.3), (-0.01, 0.7)])
def test_preset_one_kp_off_parks_until_the_integrator_step(offset, phase):
    table = ladder(800e6 * (1 + offset))
    kp_acq, kp_track, ki_track = plan_gains(table.secant_gain(16), 800e6)
    target = table.code_for(16, 800e6)
    assert 512 - target == pytest.approx(np.sign(offset) * kp_acq / UNIT, abs=0.01)
    logic = LoopLogic(kp_acq, kp_track, ki_track, 16, 64, 96, units(512))
    result = SampledLoop(logic, Plant(table, 16, 20e-9, phase=phase)).run(1000)

    # Parked: one decision throughout and the phase still within a few ps
    early = 1 if offset > 0 else 0
    assert (result["early"][1:257] == early).all()
    assert np.ptp(result["phase_error"][3:257]) < 5e-12
    assert result["capturing"][:257].all()

    # The 256th decision steps the integrator by Kp onto the target, and the
    # capture ends within a few cycles
    assert (result["integrator"][:257] == 512).all()
    assert result["integrator"][257] == pytest.approx(512 - np.sign(offset) * kp_acq / UNIT, abs=1e-9)
    captured = 257 + int(np.argmin(result["capturing"][257:]))
    assert captured < 300

    assert result["lock"][-200:].all() and not result["loss"].any()
    assert np.mean(result["integrator"][-200:]) == pytest.approx(target, abs=0.05)


@pytest.mark.parametrize("offset, phase", [(0.005, 0.25), (-0.005, 0.75), (0.005, 0.75), (-0.005, 0.25)])
def test_loop_locks_from_a_quarter_cycle(offset, phase):
    table = ladder(800e6 * (1 + offset))
    kp_acq, kp_track, ki_track = plan_gains(table.secant_gain(16), 800e6)
    logic = LoopLogic(kp_acq, kp_track, ki_track, 16, 64, 96, units(512))
    result = SampledLoop(logic, Plant(table, 16, 20e-9, phase=phase)).run(750)
    assert abs(result["phase_error"][0]) == pytest.approx(5e-9, rel=0.02)
    assert result["lock"][-100:].all()
    assert np.mean(result["integrator"][-100:]) == pytest.approx(table.code_for(16, 800e6), abs=0.05)


@pytest.mark.parametrize("ratio, losses", [(1.00002, 0), (0.99998, 0), (1.0005, 1), (0.9995, 1)])
def test_loop_follows_a_small_frequency_step(ratio, losses):
    table = ladder(808e6)
    kp_acq, kp_track, ki_track = plan_gains(table.secant_gain(16), 800e6)
    logic = LoopLogic(kp_acq, kp_track, ki_track, 16, 64, 96, units(table.code_for(16, 800e6)))
    plant = Plant(table, 16, 20e-9, jitter=2e-12, seed=5)
    loop = SampledLoop(logic, plant)
    loop.run(300)
    assert logic.lock

    plant.step_frequency(ratio)
    result = loop.run(1500)
    assert result["loss_event"].sum() == losses
    assert result["lock"][-300:].all()
    assert np.mean(result["integrator"][-300:]) == pytest.approx(plant.table.code_for(16, 800e6), abs=0.05)


def test_capture_skipped_runs_the_integrator_from_the_first_decision():
    logic = released(kp_acq=16 * UNIT, dwell=4, capture=False)
    assert (logic.ki, logic.capturing) == (UNIT, False)
    assert logic.step(0) == 529
    assert logic.integrator == 513 * UNIT
    assert logic.step(1) == 496
    assert logic.integrator == 512 * UNIT


@pytest.mark.parametrize("ratio, direction", [(1.02, 1), (0.98, -1)])
def test_edge_counts_hold_a_pair_in_lock_and_move_on_slips(ratio, direction):
    table = ladder(808e6)
    kp_acq, kp_track, ki_track = plan_gains(table.secant_gain(16), 800e6)
    logic = LoopLogic(kp_acq, kp_track, ki_track, 16, 64, 96, units(table.code_for(16, 800e6)))
    plant = Plant(table, 16, 20e-9, jitter=2e-12, seed=3)
    loop = SampledLoop(logic, plant)
    locked = loop.run(800)
    held = np.cumsum(locked["edges"][300:].astype(int) - 1)
    assert held.max() - held.min() <= 1 and logic.lock

    # A 2 % step slips a divider period every 50 cycles, the faster DCO gaining edges
    plant.step_frequency(ratio)
    slipping = loop.run(500)
    moved = np.cumsum(slipping["edges"].astype(int) - 1)
    assert direction * moved[-1] == pytest.approx(10, abs=2)


@pytest.mark.parametrize("delay, toggles", [(0.0, True), (0.3e-9, False), (10e-9, False)])
def test_a_late_counter_sample_holds_one_count_in_lock(delay, toggles):
    table = ladder(808e6)
    kp_acq, kp_track, ki_track = plan_gains(table.secant_gain(16), 800e6)
    logic = LoopLogic(kp_acq, kp_track, ki_track, 16, 64, 96, units(table.code_for(16, 800e6)))
    loop = SampledLoop(logic, Plant(table, 16, 20e-9, jitter=2e-12, seed=3), count_delay=delay)
    counts = loop.run(800)["edges"][300:]
    assert logic.lock
    assert set(counts) == ({0, 1, 2} if toggles else {1})


@pytest.mark.parametrize("delay", [-1e-12, 20e-9, 1.0])
def test_a_count_delay_outside_the_reference_period_is_refused(delay):
    with pytest.raises(ValueError):
        SampledLoop(LoopLogic(KP_ACQ, KP_TRACK, KI_TRACK, 16, 64, 96, units(512)),
                    Plant(ladder(800e6), 16, 20e-9), count_delay=delay)


def test_turns_count_the_divider_edges():
    plant = Plant(ladder(800e6), 16, 20e-9, phase=0.9, code=512)
    frequency = plant.frequency
    plant.advance(10 * 16 / frequency)
    assert plant.turns == 10
    plant.advance(0.05 * 16 / frequency)
    assert plant.turns == 10
    plant.advance(0.1 * 16 / frequency)
    assert plant.turns == 11

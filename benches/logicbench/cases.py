# ==============================================================================
# cases.py  Logic bench cases closed around the loop model
# ==============================================================================

import json
import os
import pathlib

import cocotb
import numpy as np
from cocotb.triggers import ClockCycles, Edge, First, RisingEdge, Timer

from driver import (ACQ_GAIN, BAND, CAL_KI_TRACK, CAL_KP_ACQ, CAL_KP_TRACK, CAL_PRESET, CODE, CONTROL, COUNT,
                    DWELL, KI_TAPER, KI_TRACK, KP_ACQ, KP_TRACK, LOCK_CHANGES, LOCK_RUN, LOCK_WINDOW, LOSS_COUNT,
                    LOSS_RUN, MEASURED_K, SETTLE, STATE_FAILED, STATE_RUN, STATE_SEARCH, STATE_SETTLE, STATUS,
                    TRACK_GAIN, LoopDriver, divide_ratio, read_register, reset, status_fields, write_register)
from mikstrobeclock.model import DcoTable, LoopLogic, Plant, plan_gains, units

TABLE = DcoTable.from_csv(os.environ["LOGIC_TABLE"])
REPORT = pathlib.Path(os.environ["LOGIC_REPORT"])

REFERENCE_PS = 20000
TRACK_GAIN_TARGET = 2.0e-5
GAIN_TOLERANCE = 0.02
K_TOLERANCE = 0.01
FRACTION = 2 ** 14
SLOPE_UNIT = 2 ** 29

# The loop's design value of the rms jitter at the detector, until the model
# bench gives each corner's own estimate.
DETECTOR_JITTER_PS = 4.0

# A cold start takes about 7,000 reference cycles: 512 settle, 7 band windows
# of 272, 2 gain windows of 2,064, the shift and the lock window.
START_CYCLES = 12000
HOLD_CYCLES = 1500
BAND_RESOLUTION_CODES = 40


# ------------------------------------------------------------------------------
# Helpers
# ------------------------------------------------------------------------------
class Check:
    def __init__(self, name):
        self.name = name
        self.figures = {}
        self.failures = []

    def expect(self, condition, what):
        if not condition:
            self.failures.append(what)

    def record(self, **figures):
        self.figures.update(figures)

    def finish(self):
        with open(REPORT, "a") as handle:
            handle.write(json.dumps({"case": self.name, "failures": self.failures, "figures": self.figures}) + "\n")
        assert not self.failures, "; ".join(self.failures)


def target_code(table, band, target):
    """Code at which a band reaches target, by bisection; None outside 0..1023."""
    low, high = 0.0, 1023.0
    if not table.frequency(band, low) <= target <= table.frequency(band, high):
        return None
    for _ in range(40):
        middle = 0.5 * (low + high)
        if table.frequency(band, middle) < target:
            low = middle
        else:
            high = middle
    return 0.5 * (low + high)


def best_band(table, target):
    distances = {}
    for band in range(table.bands):
        code = target_code(table, band, target)
        if code is not None:
            distances[band] = abs(code - 512)
    if not distances:
        return None, distances
    return min(distances, key=distances.get), distances


RUNNING = []


async def bring_up(dut, table, nsel=2, period_ps=REFERENCE_PS, jitter_ps=DETECTOR_JITTER_PS, seed=1,
                   decisions=None):
    while RUNNING:
        RUNNING.pop().cancel()
    plant = Plant(table, divide_ratio(nsel), period_ps * 1e-12, jitter=jitter_ps * 1e-12, seed=seed,
                  phase=0.25, band=16, code=512)
    driver = LoopDriver(dut, plant, period_ps, decisions)
    dut.rst_n.value = 0
    await Timer(1, unit="ns")
    RUNNING.append(driver.start())
    await reset(dut)
    if nsel != 2:
        await write_register(dut, CONTROL, nsel << 1)
    return plant, driver


async def wait_lock_or_failure(dut, driver, cycles):
    """Reference cycles until lock or calibration failure, or None at the bound."""
    start = driver.cycle
    if not (int(dut.lock.value) or int(dut.cal_failed.value)):
        await First(RisingEdge(dut.lock), RisingEdge(dut.cal_failed), ClockCycles(dut.ref_clk, cycles))
    if int(dut.lock.value) or int(dut.cal_failed.value):
        return driver.cycle - start
    return None


async def calibration_figures(dut, table, nsel, period_ps, check):
    """Measured and true DCO gain, and Kp K / f, for the band the logic chose."""
    divide = divide_ratio(nsel)
    target = divide / (period_ps * 1e-12)
    band = int(dut.band.value)
    alternate = (await read_register(dut, STATUS) >> 7) & 1
    true_gain = table.secant_gain(band, 128, 640) if alternate else table.secant_gain(band)
    measured = await read_register(dut, MEASURED_K) * target / SLOPE_UNIT
    kp_track = await read_register(dut, CAL_KP_TRACK)
    tracking_gain = kp_track / FRACTION * true_gain / target
    chosen = target_code(table, band, target)
    best, distances = best_band(table, target)
    check.record(band=band, best_band=best, alternate_codes=alternate, measured_gain_hz=measured, true_gain_hz=true_gain,
                 gain_error_pct=100 * (measured / true_gain - 1), kp_track=kp_track,
                 kp_k_over_f=tracking_gain, target_code=chosen)
    check.expect(abs(measured / true_gain - 1) <= K_TOLERANCE,
                 "measured K %.4g Hz against %.4g Hz" % (measured, true_gain))
    check.expect(abs(tracking_gain / TRACK_GAIN_TARGET - 1) <= GAIN_TOLERANCE,
                 "Kp K / f %.4g against %.4g" % (tracking_gain, TRACK_GAIN_TARGET))
    check.expect(best is not None and band in distances
                 and distances[band] <= distances[best] + BAND_RESOLUTION_CODES,
                 "band %d (target code %s) where band %s puts the target nearer mid-code" % (band, chosen, best))


async def cold_start(dut, check, table=TABLE, nsel=2, period_ps=REFERENCE_PS, seed=1):
    plant, driver = await bring_up(dut, table, nsel, period_ps, seed=seed)
    cycles = await wait_lock_or_failure(dut, driver, START_CYCLES)
    check.record(lock_cycles=cycles)
    check.expect(cycles is not None and int(dut.lock.value) == 1, "no lock within %d cycles" % START_CYCLES)
    check.expect(int(dut.cal_failed.value) == 0, "calibration failed")
    check.expect(await read_register(dut, LOSS_COUNT) == 0, "loss event before the lock flag")
    await calibration_figures(dut, table, nsel, period_ps, check)
    await ClockCycles(dut.ref_clk, HOLD_CYCLES)
    await Timer(1, unit="ns")
    check.expect(int(dut.lock.value) == 1 and await read_register(dut, LOSS_COUNT) == 0,
                 "lock not held for %d cycles" % HOLD_CYCLES)
    return plant, driver


# ------------------------------------------------------------------------------
# Cold start at each rate
# ------------------------------------------------------------------------------
@cocotb.test()
async def cold_start_n12(dut):
    check = Check("cold_start_n12")
    await cold_start(dut, check, nsel=0, seed=12)
    check.finish()


@cocotb.test()
async def cold_start_n14(dut):
    check = Check("cold_start_n14")
    await cold_start(dut, check, nsel=1, seed=14)
    check.finish()


@cocotb.test()
async def cold_start_n16(dut):
    check = Check("cold_start_n16")
    await cold_start(dut, check, nsel=2, seed=16)
    check.finish()


# ------------------------------------------------------------------------------
# DCO gain of slow-like and fast-like tables
# ------------------------------------------------------------------------------
@cocotb.test()
async def gain_scaled_0p6(dut):
    check = Check("gain_scaled_0p6")
    await cold_start(dut, check, table=TABLE.scaled(0.6), seed=6)
    check.finish()


@cocotb.test()
async def gain_scaled_1p5(dut):
    check = Check("gain_scaled_1p5")
    await cold_start(dut, check, table=TABLE.scaled(1.5), seed=15)
    check.finish()


@cocotb.test()
async def gain_pair_near_reference(dut):
    check = Check("gain_pair_near_reference")
    table = TABLE.scaled(0.6)
    target = table.frequency(4, 256)
    period_ps = int(round(16 / target * 1e12))
    check.record(target_hz=16 / (period_ps * 1e-12))
    await cold_start(dut, check, table=table, period_ps=period_ps, seed=4)
    check.expect(check.figures.get("alternate_codes") == 1, "gain not measured again at codes 128 and 640")
    check.finish()


# ------------------------------------------------------------------------------
# References out of range
# ------------------------------------------------------------------------------
async def out_of_range(dut, check, nsel, target):
    divide = divide_ratio(nsel)
    period_ps = int(round(divide / target * 1e12))
    plant, driver = await bring_up(dut, TABLE, nsel, period_ps, seed=nsel + 40)
    cycles = await wait_lock_or_failure(dut, driver, START_CYCLES)
    check.record(target_hz=divide / (period_ps * 1e-12), cycles=cycles)
    check.expect(int(dut.cal_failed.value) == 1, "no calibration failure within %d cycles" % START_CYCLES)
    await ClockCycles(dut.ref_clk, 2)
    codes = set()
    for _ in range(200):
        await RisingEdge(dut.ref_clk)
        codes.add(int(dut.code.value))
        check.expect(int(dut.lock.value) == 0, "lock flag with the reference out of range")
    status = status_fields(await read_register(dut, STATUS))
    check.record(held_codes=sorted(codes), status=status)
    check.expect(len(codes) == 1, "DAC not held after the failure: codes %s" % sorted(codes)[:8])
    check.expect(status["cal_failed"] == 1 and status["state"] == STATE_FAILED and status["lock"] == 0,
                 "status %s" % status)


@cocotb.test()
async def reference_below_range(dut):
    check = Check("reference_below_range")
    lowest = min(TABLE.frequency(band, 0) for band in range(TABLE.bands))
    await out_of_range(dut, check, 0, 0.9 * lowest)
    check.finish()


@cocotb.test()
async def reference_above_range(dut):
    check = Check("reference_above_range")
    highest = max(TABLE.frequency(band, 1023) for band in range(TABLE.bands))
    await out_of_range(dut, check, 2, 1.1 * highest)
    check.finish()


# ------------------------------------------------------------------------------
# Target on a band edge
# ------------------------------------------------------------------------------
@cocotb.test()
async def band_edge(dut):
    check = Check("band_edge")
    edge_band = 20
    target = TABLE.frequency(edge_band, 1023)
    period_ps = int(round(16 / target * 1e12))
    check.record(edge_band=edge_band, target_hz=16 / (period_ps * 1e-12))
    await cold_start(dut, check, nsel=2, period_ps=period_ps, seed=20)
    check.expect(int(dut.band.value) != edge_band, "kept band %d with the target at its top code" % edge_band)
    check.finish()


# ------------------------------------------------------------------------------
# Range ends, 0.5 % inside and outside
# ------------------------------------------------------------------------------
def range_end_period(table, nsel, end, margin):
    """Reference period in ps that puts the target margin beyond (+) or inside (-) a range end."""
    if end == "top":
        target = table.frequency(0, 1023) * (1 + margin)
    else:
        target = table.frequency(table.bands - 1, 0) * (1 - margin)
    return int(round(divide_ratio(nsel) / target * 1e12))


@cocotb.test()
async def range_ends_inside(dut):
    check = Check("range_ends_inside")
    for name, table, nsel, end in (("slow_top", TABLE.scaled(0.6), 2, "top"),
                                   ("fast_bottom", TABLE.scaled(1.5), 0, "bottom")):
        period_ps = range_end_period(table, nsel, end, -0.005)
        plant, driver = await bring_up(dut, table, nsel, period_ps, seed=50 + nsel)
        cycles = await wait_lock_or_failure(dut, driver, START_CYCLES)
        check.record(**{name + "_cycles": cycles, name + "_band": int(dut.band.value),
                        name + "_failed": int(dut.cal_failed.value)})
        check.expect(cycles is not None and int(dut.lock.value) == 1,
                     "%s: no lock 0.5 %% inside the range" % name)
    check.finish()


@cocotb.test()
async def range_ends_outside(dut):
    check = Check("range_ends_outside")
    for name, table, nsel, end in (("slow_bottom", TABLE.scaled(0.6), 0, "bottom"),
                                   ("fast_top", TABLE.scaled(1.5), 2, "top")):
        period_ps = range_end_period(table, nsel, end, 0.005)
        plant, driver = await bring_up(dut, table, nsel, period_ps, seed=60 + nsel)
        cycles = await wait_lock_or_failure(dut, driver, START_CYCLES)
        check.record(**{name + "_cycles": cycles, name + "_failed": int(dut.cal_failed.value)})
        check.expect(int(dut.cal_failed.value) == 1 and int(dut.lock.value) == 0,
                     "%s: no calibration failure 0.5 %% outside the range" % name)
    check.finish()


# ------------------------------------------------------------------------------
# Loss and relock
# ------------------------------------------------------------------------------
@cocotb.test()
async def frequency_step_while_locked(dut):
    check = Check("frequency_step_while_locked")
    plant, driver = await cold_start(dut, check, seed=3)
    await ClockCycles(dut.ref_clk, 1000)
    check.expect(int(dut.lock.value) == 1 and int(dut.tracking.value) == 1, "not locked in tracking before the step")
    plant.table = plant.table.stepped(1.003)
    await First(RisingEdge(dut.loss), ClockCycles(dut.ref_clk, 4000))
    check.expect(int(dut.loss.value) == 1, "0.3 % step not flagged as a loss within 4000 cycles")
    await ClockCycles(dut.ref_clk, 3)
    await Timer(1, unit="ns")
    check.expect(int(dut.lock.value) == 0, "lock flag still high after the loss")
    cycles = await wait_lock_or_failure(dut, driver, START_CYCLES)
    check.record(relock_cycles=cycles, loss_count=await read_register(dut, LOSS_COUNT))
    check.expect(cycles is not None and int(dut.lock.value) == 1, "no relock after the step")
    check.finish()


@cocotb.test()
async def rate_change_while_locked(dut):
    check = Check("rate_change_while_locked")
    plant, driver = await cold_start(dut, check, nsel=2, seed=5)
    await ClockCycles(dut.ref_clk, 200)
    await write_register(dut, CONTROL, 1 << 1)
    await ClockCycles(dut.ref_clk, 3)
    await Timer(1, unit="ns")
    check.expect(int(dut.lock.value) == 0, "lock flag kept through the change of N")
    check.expect(int(dut.nsel.value) == 1, "nsel did not follow the register")
    cycles = await wait_lock_or_failure(dut, driver, START_CYCLES)
    check.record(relock_cycles=cycles)
    check.expect(cycles is not None and int(dut.lock.value) == 1, "no lock at N = 14")
    await calibration_figures(dut, TABLE, 1, REFERENCE_PS, check)
    check.finish()


@cocotb.test()
async def tracking_without_false_loss(dut):
    check = Check("tracking_without_false_loss")
    await cold_start(dut, check, seed=7)
    lost = []

    async def watch():
        await Edge(dut.loss)
        lost.append(1)

    watcher = cocotb.start_soon(watch())
    await ClockCycles(dut.ref_clk, 20000)
    watcher.cancel()
    check.record(tracking_cycles=20000, loss_count=await read_register(dut, LOSS_COUNT))
    check.expect(not lost and int(dut.lock.value) == 1, "loss or lock drop in 20,000 tracking cycles")
    check.finish()


# ------------------------------------------------------------------------------
# Lock rule
# ------------------------------------------------------------------------------
# These cases start the loop from override presets, so it runs at once from
# the band, code and gains given. A slipping loop is made by a preset code
# off the target with the integrator frozen in tracking (KI_TRACK 0, and
# KP_ACQ equal to KP_TRACK so that the gears reach tracking on the first
# dwell), or by a target beyond the band's code 1023 with the calibrated
# gains, where the integrator stops at the DAC's end. In override a loss
# goes back to PRESET, so the loop keeps slipping.
LOCK_SCHEDULE_MARGIN = 2
SLIP_CYCLES = 6000


async def override_run(dut, band, code, gains, period_ps, seed, nsel=2, table=TABLE):
    """Loop from override presets; the driver and the cycle at which the sequencer enters RUN."""
    plant, driver = await bring_up(dut, table, nsel, period_ps, seed=seed)
    kp_acq, kp_track, ki_track = gains
    for address, value in ((BAND, band), (CODE, units(code)), (KP_ACQ, kp_acq), (KP_TRACK, kp_track),
                           (KI_TRACK, ki_track), (SETTLE, 0)):
        await write_register(dut, address, value)
    await write_register(dut, CONTROL, 1 | (nsel << 1) | (1 << 3))
    while int(dut.control.state.value) != STATE_RUN:
        await RisingEdge(dut.ref_clk)
    return driver, driver.cycle


async def watch_lock(dut, cycles):
    """Cycles until the lock flag, or None, and the tracking edge count over the same cycles."""
    tracking_at = None
    for cycle in range(cycles):
        await RisingEdge(dut.ref_clk)
        await Timer(1, unit="ns")
        if tracking_at is None and int(dut.tracking.value):
            tracking_at = cycle
        if int(dut.lock.value):
            return cycle, tracking_at
    return None, tracking_at


@cocotb.test()
async def lock_within_schedule_and_window(dut):
    check = Check("lock_within_schedule_and_window")
    target = 16 / (REFERENCE_PS * 1e-12)
    band, _ = best_band(TABLE, target)
    code = target_code(TABLE, band, target)
    driver, start = await override_run(dut, band, code, plan_gains(TABLE.secant_gain(band), target), REFERENCE_PS,
                                       seed=21)
    lock_cycle, tracking_cycle = await watch_lock(dut, 1000)
    window = await read_register(dut, LOCK_WINDOW)
    run = await read_register(dut, LOCK_RUN)
    check.record(band=band, code=code, lock_window=window, lock_run=run, tracking_cycle=tracking_cycle,
                 lock_cycle=lock_cycle)
    check.expect(tracking_cycle is not None, "no tracking gear within 1000 cycles")
    check.expect(lock_cycle is not None and tracking_cycle is not None
                 and lock_cycle <= tracking_cycle + window + run + LOCK_SCHEDULE_MARGIN,
                 "lock at cycle %s, tracking from %s, window %d, run bound %d" % (lock_cycle, tracking_cycle,
                                                                                  window, run))
    check.finish()


# A preset one acquisition Kp above the target with the divider first: the
# proportional step cancels the frequency error, so the phase parks with every
# decision early until the integrator's own Kp step at the 256th equal
# decision takes it back to the target.
PARK_DECISIONS = 256
PARK_RETURN = 60              # a quarter divider cycle at Kp K / f of 1 % is 25 cycles
PARK_CYCLES = 1500


@cocotb.test()
async def preset_one_kp_off_steps_back(dut):
    check = Check("preset_one_kp_off_steps_back")
    target = 16 / (REFERENCE_PS * 1e-12)
    band, _ = best_band(TABLE, target)
    code = target_code(TABLE, band, target)
    gains = plan_gains(TABLE.secant_gain(band), target)
    kp_acq = gains[0]

    # The register writes run the DCO at the reset setting and leave the
    # phase anywhere, so the loop is first held at the target with no gain
    # and the divider placed a quarter cycle first. That is the side on which
    # the proportional step cancels a fast preset.
    driver, _ = await override_run(dut, band, code, (0, 0, 0), REFERENCE_PS, seed=41)
    driver.plant.phase = 0.25
    await ClockCycles(dut.ref_clk, 4)
    check.expect(int(dut.early.value) == 1, "the divider placed first does not read early")
    for address, value in ((CODE, units(code) + kp_acq), (KP_ACQ, kp_acq), (KP_TRACK, gains[1]),
                           (KI_TRACK, gains[2])):
        await write_register(dut, address, value)
    await write_register(dut, CONTROL, 1 | (2 << 1) | (1 << 3))
    while int(dut.control.state.value) != STATE_RUN:
        await RisingEdge(dut.ref_clk)

    preset = units(code) + kp_acq
    while int(dut.loop.filter.integrator.value) != preset:
        await RisingEdge(dut.ref_clk)
        await Timer(1, unit="ns")

    held, steps, step_cycle, lock_cycle, codes = 0, [], None, None, []
    integrator = preset
    for cycle in range(PARK_CYCLES):
        await RisingEdge(dut.ref_clk)
        await Timer(1, unit="ns")
        capturing = int(dut.loop.gears.capturing.value)
        value = int(dut.loop.filter.integrator.value)
        if capturing:
            held = cycle + 1
            if value != integrator:
                steps.append(value - integrator)
                step_cycle = cycle
        integrator = value
        codes.append(int(dut.code.value))
        if lock_cycle is None and int(dut.lock.value):
            lock_cycle = cycle
    final = float(np.mean(codes[-200:]))
    check.record(band=band, target_code=code, kp_acq_lsb=kp_acq / FRACTION, step_cycle=step_cycle,
                 capture_cycles=held, capture_steps=[step / FRACTION for step in steps], lock_cycle=lock_cycle,
                 final_code=final, loss_count=await read_register(dut, LOSS_COUNT))
    check.expect(steps == [-kp_acq], "integrator steps in the capture %s, not one of -%d" % (steps, kp_acq))
    check.expect(step_cycle is not None and PARK_DECISIONS - 1 <= step_cycle <= PARK_DECISIONS + 2,
                 "integrator step at cycle %s, not at decision %d" % (step_cycle, PARK_DECISIONS))
    check.expect(step_cycle is not None and held <= step_cycle + PARK_RETURN,
                 "capture held %d cycles, %d past the step" % (held, PARK_RETURN))
    check.expect(lock_cycle is not None and int(dut.lock.value) == 1, "no lock within %d cycles" % PARK_CYCLES)
    check.expect(abs(final - code) < 1.0, "settled at code %.2f against the target %.2f" % (final, code))
    check.finish()


async def slipping_loop(dut, check, name, band, code, gains, period_ps, seed):
    driver, start = await override_run(dut, band, code, gains, period_ps, seed)
    edges = []

    async def count_edges():
        while True:
            await RisingEdge(dut.div_clk)
            edges.append(driver.cycle)

    counter = cocotb.start_soon(count_edges())
    lock_cycle, tracking_cycle = await watch_lock(dut, SLIP_CYCLES)
    counter.cancel()
    slipped = len(edges) - (driver.cycle - start)
    check.record(**{name + "_slips": slipped, name + "_lock_cycle": lock_cycle,
                    name + "_tracking_cycle": tracking_cycle,
                    name + "_loss_count": await read_register(dut, LOSS_COUNT)})
    check.expect(abs(slipped) >= 4, "%s: only %d divider edges slipped in %d cycles" % (name, slipped, SLIP_CYCLES))
    check.expect(lock_cycle is None, "%s: lock flag at cycle %s on a slipping loop" % (name, lock_cycle))


@cocotb.test()
async def slipping_loop_never_locks(dut):
    check = Check("slipping_loop_never_locks")
    target = 16 / (REFERENCE_PS * 1e-12)
    band, _ = best_band(TABLE, target)
    gain = TABLE.secant_gain(band)
    _, kp_track, _ = plan_gains(gain, target)
    frozen = (kp_track, kp_track, 0)

    # Slips every 64 cycles, which divides the lock window, and every 200
    for period in (64, 200):
        code = target_code(TABLE, band, target * (1 + 1 / period))
        check.record(**{"period_%d_code" % period: code})
        await slipping_loop(dut, check, "period_%d" % period, band, code, frozen, REFERENCE_PS, seed=period)

    # Target 0.1 % beyond the band's code 1023, so the DAC stops at its end
    top = TABLE.frequency(band, 1023)
    period_ps = int(round(16 / (top * 1.001) * 1e12))
    check.record(dac_end_target_hz=16 / (period_ps * 1e-12), dac_end_top_hz=top)
    await slipping_loop(dut, check, "dac_end", band, 1000, plan_gains(gain, target), period_ps, seed=23)
    check.finish()


@cocotb.test()
async def dac_end_never_locks(dut):
    # The target lies 1e-5 of the frequency beyond code 1023 or code 0, below
    # the tracking step, so the integrator sits at the end and the loop slips
    # about once in 100,000 cycles. No flag may rise, and the lock timeout
    # must end each tracking run with a loss.
    check = Check("dac_end_never_locks")
    target = 16 / (REFERENCE_PS * 1e-12)
    band, _ = best_band(TABLE, target)
    gains = plan_gains(TABLE.secant_gain(band), target)
    for name, end, error in (("top", 1023, -1e-5), ("bottom", 0, 1e-5)):
        table = TABLE.stepped(target * (1 + error) / TABLE.frequency(band, end))
        driver, start = await override_run(dut, band, end, gains, REFERENCE_PS, seed=30 + end % 7, table=table)
        codes = set()
        lock_cycle = None
        for cycle in range(SLIP_CYCLES):
            await RisingEdge(dut.ref_clk)
            await Timer(1, unit="ns")
            codes.add(int(dut.code.value))
            if int(dut.lock.value) and lock_cycle is None:
                lock_cycle = cycle
        losses = await read_register(dut, LOSS_COUNT)
        check.record(**{name + "_lock_cycle": lock_cycle, name + "_loss_count": losses,
                        name + "_codes": sorted(codes)[:4] + sorted(codes)[-4:]})
        check.expect(lock_cycle is None, "%s: lock flag at cycle %s with the DAC at its end" % (name, lock_cycle))
        check.expect(losses >= 1, "%s: no loss from the lock timeout in %d cycles" % (name, SLIP_CYCLES))
        check.expect(end in codes, "%s: the DAC never reached code %d" % (name, end))
    check.finish()


# ------------------------------------------------------------------------------
# Registers
# ------------------------------------------------------------------------------
@cocotb.test()
async def registers(dut):
    check = Check("registers")
    await bring_up(dut, TABLE)
    defaults = {CONTROL: 2 << 1, BAND: 16, CODE: 512 * FRACTION, DWELL: 16, LOCK_WINDOW: 64, LOSS_RUN: 6000,
                SETTLE: 512, TRACK_GAIN: 21475, ACQ_GAIN: 10737418, LOCK_RUN: 48, LOCK_CHANGES: 6, KI_TAPER: 3}
    for address, value in defaults.items():
        got = await read_register(dut, address)
        check.expect(got == value, "register %d reads %d after reset, not %d" % (address, got, value))

    written = {BAND: 7, CODE: 300 * FRACTION + FRACTION // 2, KP_ACQ: 0, KP_TRACK: 0, KI_TRACK: 0,
               TRACK_GAIN: 0x5A5A5, ACQ_GAIN: 0xA5A5A5, DWELL: 0x5A, LOCK_WINDOW: 0x1A5, LOSS_RUN: 0x15A,
               SETTLE: 0xA5A5, LOCK_RUN: 0x0A5, LOCK_CHANGES: 0x5A, KI_TAPER: 5}
    for address, value in written.items():
        await write_register(dut, address, value)
    for address, value in written.items():
        got = await read_register(dut, address)
        check.expect(got == value, "register %d reads %d after writing %d" % (address, got, value))
    floors = {DWELL: (0, 1), LOCK_WINDOW: (3, 8), LOSS_RUN: (5, 16), LOCK_RUN: (0, 1), LOCK_CHANGES: (4, 5)}
    for address, (value, floor) in floors.items():
        await write_register(dut, address, value)
        got = await read_register(dut, address)
        check.expect(got == floor, "register %d reads %d after writing %d, not its floor %d" % (address, got, value, floor))
        await write_register(dut, address, written[address])

    # LOCK_CHANGES stays below LOCK_WINDOW, and LOCK_RUN within LOCK_WINDOW less LOCK_CHANGES, in either order
    limits = [((LOCK_WINDOW, 16), (LOCK_CHANGES, 40), (LOCK_RUN, 30), {LOCK_CHANGES: 15, LOCK_RUN: 1}),
              ((LOCK_CHANGES, 10), (LOCK_RUN, 30), (LOCK_WINDOW, 32), {LOCK_CHANGES: 10, LOCK_RUN: 22}),
              ((LOCK_WINDOW, 64), (LOCK_CHANGES, 6), (LOCK_RUN, 48), {LOCK_CHANGES: 6, LOCK_RUN: 48}),
              ((LOCK_RUN, 0x1FF), (LOCK_CHANGES, 0xFF), (LOCK_WINDOW, 0x1FF), {LOCK_CHANGES: 255, LOCK_RUN: 256})]
    for *writes, expected in limits:
        for address, value in writes:
            await write_register(dut, address, value)
        for address, value in expected.items():
            got = await read_register(dut, address)
            check.expect(got == value, "after writes %s register %d reads %d, not %d" % (writes, address, got, value))
    for address in (LOCK_WINDOW, LOCK_CHANGES, LOCK_RUN):
        await write_register(dut, address, written[address])
    await write_register(dut, KI_TAPER, 0xFFFFFA)
    check.expect(await read_register(dut, KI_TAPER) == 2, "KI_TAPER keeps more than its 3 bits")
    await write_register(dut, CONTROL, 3 << 1)
    check.expect(await read_register(dut, CONTROL) == 2 << 1, "nsel 3 taken")
    for address in (STATUS, MEASURED_K, CAL_KP_TRACK, CAL_KP_ACQ, CAL_KI_TRACK, CAL_PRESET, LOSS_COUNT, COUNT):
        before = await read_register(dut, address)
        if address != STATUS:
            await write_register(dut, address, 0x123456)
            check.expect(await read_register(dut, address) == before, "read-only register %d took a write" % address)

    # override with zero gains holds the band and the preset level
    await write_register(dut, SETTLE, 0)
    await write_register(dut, CONTROL, 1 | (2 << 1) | (1 << 3))
    await ClockCycles(dut.ref_clk, 40)
    codes = []
    for _ in range(64):
        await RisingEdge(dut.ref_clk)
        await Timer(1, unit="ns")
        codes.append(int(dut.code.value))
    status = status_fields(await read_register(dut, STATUS))
    check.record(override_codes=sorted(set(codes)), status=status, mean_code=float(np.mean(codes)))
    check.expect(int(dut.band.value) == 7, "band override not on the band lines")
    check.expect(set(codes) <= {300, 301} and abs(np.mean(codes) - 300.5) < 0.05,
                 "code override 300.5 gives codes %s" % sorted(set(codes)))
    check.expect(status["state"] == STATE_RUN and status["band"] == 7 and status["nsel"] == 2
                 and status["cal_failed"] == 0, "status %s" % status)
    check.finish()


# ------------------------------------------------------------------------------
# Model filter against the RTL
# ------------------------------------------------------------------------------
@cocotb.test()
async def filter_bit_true(dut):
    check = Check("filter_bit_true")
    generator = np.random.default_rng(2024)
    decisions = generator.integers(0, 2, 4000)
    decisions[1200:1300] = 1
    preset = 512 * FRACTION + 4321
    gains = dict(kp_acq=1400342, kp_track=2801, ki_track=21, dwell=8, lock_window=64, loss_run=256)
    plant, driver = await bring_up(dut, TABLE, decisions=decisions)
    await write_register(dut, CODE, preset)
    await write_register(dut, DWELL, gains["dwell"])
    await write_register(dut, SETTLE, 0)
    await write_register(dut, CONTROL, 1 | (2 << 1) | (1 << 3))
    while int(dut.control.state.value) != STATE_RUN:
        await RisingEdge(dut.ref_clk)
    start = len(driver.history)
    await ClockCycles(dut.ref_clk, 600)

    # The model starts from the last load edge and takes the decisions that
    # the RTL sampled.
    history = driver.history
    first = max(index for index in range(start) if history[index][1] == 1)
    logic = LoopLogic(integrator_preset=preset, **gains)
    mismatches = 0
    compared = 0
    for cycle, load, early, band, code in history[first:]:
        if load:
            logic.load()
        else:
            logic.step(early)
        compared += 1
        if logic.code != code:
            mismatches += 1
    check.record(compared=compared, mismatches=mismatches)
    check.expect(compared >= 500, "only %d cycles compared" % compared)
    check.expect(mismatches == 0, "%d of %d codes differ between the model and the RTL" % (mismatches, compared))
    check.finish()


# ------------------------------------------------------------------------------
# Bias ready late, and lost in lock
# ------------------------------------------------------------------------------
BIAS_LATE_CYCLES = 3000
BIAS_OFF_CYCLES = 200
SETTLE_CYCLES = 512
# two synchroniser flops and the edge that leaves the settle
READY_LATENCY = 3


async def cycles_in_settle(dut, bound):
    """Reference cycles until the sequencer leaves its settle state, or None at the bound."""
    for cycle in range(bound):
        await RisingEdge(dut.ref_clk)
        await Timer(1, unit="ns")
        if int(dut.control.state.value) != STATE_SETTLE:
            return cycle + 1
    return None


async def settle_and_lock(dut, driver, check, event, settle_name, lock_name):
    """Raise bias_ready, then expect SETTLE cycles, the band search and a lock."""
    dut.bias_ready.value = 1
    waited = await cycles_in_settle(dut, 4 * SETTLE_CYCLES)
    check.record(**{settle_name: waited})
    check.expect(waited is not None and SETTLE_CYCLES <= waited <= SETTLE_CYCLES + READY_LATENCY,
                 "settle of %s cycles after %s, not %d" % (waited, event, SETTLE_CYCLES))
    check.expect(int(dut.control.state.value) == STATE_SEARCH, "no band search after %s" % event)
    cycles = await wait_lock_or_failure(dut, driver, START_CYCLES)
    check.record(**{lock_name: cycles})
    check.expect(cycles is not None and int(dut.lock.value) == 1, "no lock after %s" % event)


@cocotb.test()
async def bias_ready_late(dut):
    check = Check("bias_ready_late")
    plant, driver = await bring_up(dut, TABLE)
    dut.bias_ready.value = 0

    held = []
    for _ in range(BIAS_LATE_CYCLES):
        await RisingEdge(dut.ref_clk)
        await Timer(1, unit="ns")
        held.append((int(dut.control.state.value), int(dut.code.value), int(dut.band.value)))
    check.expect(all(entry == (STATE_SETTLE, 512, 16) for entry in held),
                 "state, code or band moved before the bias was ready: %s" % sorted(set(held)))

    await settle_and_lock(dut, driver, check, "a late bias-ready", "settle_after_ready", "lock_cycles")

    # bias lost in lock: back to the settle within the synchroniser's delay,
    # and the lock flag cleared on the next edge
    dut.bias_ready.value = 0
    await ClockCycles(dut.ref_clk, READY_LATENCY + 1)
    await Timer(1, unit="ns")
    check.expect(int(dut.control.state.value) == STATE_SETTLE and int(dut.lock.value) == 0,
                 "state %d, lock %d after the bias was lost" % (int(dut.control.state.value), int(dut.lock.value)))
    await ClockCycles(dut.ref_clk, BIAS_OFF_CYCLES)
    await Timer(1, unit="ns")
    check.expect(int(dut.control.state.value) == STATE_SETTLE, "settle left while the bias was off")
    await settle_and_lock(dut, driver, check, "the bias returned", "settle_after_loss", "relock_cycles")
    check.finish()

# ==============================================================================
# figures.py  Random jitter, jitter transfer and lock time
# ==============================================================================

import math

import numpy as np

from ..jitter import integrated_jitter, jitter_density
from .dco import CODE_MIDDLE
from .logic import KI_TAPER_RESET, UNIT, LoopLogic, units
from .loop import SampledLoop, plan_gains
from .noisy import density, edge_density, free_timing_density, log_bins, noise_inputs, stream, summed
from .plant import Plant

REFERENCE_PERIOD = 20e-9
RATES            = (12, 14, 16)
NSEL             = {12: 0, 14: 1, 16: 2}
DWELL            = 16
LOCK_WINDOW      = 64
LOSS_RUN         = 6000

BAND_LOW         = 1e4
BAND_HIGH        = 25e6
SETTLE           = 2048
RJ_CYCLES        = 1 << 16
JTF_CYCLES       = 1 << 16
SEGMENT          = 1 << 14
LOCK_BOUND       = 2000
LOCK_HOLD        = 256
LOCK_SEEDS       = 168
COUNT_DELAYS     = (0.3e-9, 10e-9)
QUARTER          = 0.25

TONES_HZ         = (50e3, 80e3, 120e3, 170e3, 250e3, 350e3, 500e3, 650e3, 800e3, 1.0e6, 1.25e6,
                    1.6e6, 2.0e6, 2.8e6, 4.0e6)
TONE_GROUPS      = 5
TONE_SHARE       = 0.2
PILOT_CYCLES     = 1 << 13


class LoopNotLocked(RuntimeError):
    """The loop did not hold lock through a measurement window."""


def slips(phase_error, period=REFERENCE_PERIOD):
    """Cycle slips, seen as jumps of more than half a reference period between edges."""
    return int(np.count_nonzero(np.abs(np.diff(np.asarray(phase_error, dtype=float))) > period / 2))


def _next_power_of_two(count):
    return 1 << max(1, math.ceil(math.log2(count)))


# ------------------------------------------------------------------------------
# Start state
# ------------------------------------------------------------------------------

def preset(table, frequency):
    """Band whose code for frequency lies nearest mid-code, and that code."""
    candidates = []
    for band in range(table.bands):
        try:
            code = table.code_for(band, frequency)
        except ValueError:
            continue
        candidates.append((abs(code - CODE_MIDDLE), band, code))
    if not candidates:
        raise ValueError("no band reaches %.6g Hz" % frequency)
    _, band, code = min(candidates)
    return band, code


def rate_table(table, divide):
    """The DCO table of one rate: one table serves every rate, or a mapping by divide gives each its own."""
    if isinstance(table, dict):
        if divide not in table:
            raise ValueError("no DCO table for N = %r" % divide)
        return table[divide]
    return table


def calibrated_logic(table, divide, ki_taper=KI_TAPER_RESET):
    """Loop logic with the calibrated gains and presets for one rate, and the DCO gain K."""
    if divide not in NSEL:
        raise ValueError("divide must be one of %s, got %r" % (RATES, divide))
    frequency = divide / REFERENCE_PERIOD
    band, code = preset(table, frequency)
    gain = table.secant_gain(band)
    kp_acq, kp_track, ki_track = plan_gains(gain, frequency)
    logic = LoopLogic(kp_acq, kp_track, ki_track, DWELL, LOCK_WINDOW, LOSS_RUN, units(code),
                      band_preset=band, nsel_preset=NSEL[divide], ki_taper=ki_taper)
    return logic, band, code, gain


# ------------------------------------------------------------------------------
# Linear loop
# ------------------------------------------------------------------------------

def linear_transfer(frequency, gain_p, gain_i, sigma, period=REFERENCE_PERIOD):
    """Closed-loop jitter transfer of the linearised sampled loop.

    gain_p and gain_i are the fractional frequency steps of one decision
    through Kp and Ki, and the detector gain is sqrt(2/pi)/sigma. The code
    acts one reference cycle after its decision.
    """
    if not sigma > 0:
        raise ValueError("sigma must be positive, got %r" % sigma)
    delay = np.exp(-2j * np.pi * np.asarray(frequency, dtype=float) * period)
    detector = math.sqrt(2 / math.pi) / sigma
    open_loop = detector * period * delay ** 2 * (gain_p + gain_i / (1 - delay)) / (1 - delay)
    return open_loop / (1 + open_loop)


def linear_bandwidth(gain_p, sigma):
    """The plan's estimate, 1.33 times the crossover 0.8 (Kp K/f) / (2 pi sigma), in Hz."""
    return 1.33 * math.sqrt(2 / math.pi) * gain_p / (2 * math.pi * sigma)


def bandwidth_and_peaking(frequency, gain_db):
    """-3 dB frequency, log-interpolated at the first fall below -3 dB, and the highest gain in dB."""
    frequency = np.asarray(frequency, dtype=float)
    gain_db = np.asarray(gain_db, dtype=float)
    if frequency.ndim != 1 or frequency.size != gain_db.size or frequency.size < 2:
        raise ValueError("need two or more gains, one at each frequency")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(gain_db))) or np.any(frequency <= 0):
        raise ValueError("frequencies and gains must be finite, frequencies positive")
    order = np.argsort(frequency)
    frequency, gain_db = frequency[order], gain_db[order]
    below = np.flatnonzero(gain_db < -3)
    if below.size == 0:
        raise ValueError("no gain below -3 dB up to %.4g Hz" % frequency[-1])
    first = below[0]
    if first == 0:
        raise ValueError("gain at the lowest frequency %.4g Hz is already below -3 dB" % frequency[0])
    low, high = np.log(frequency[first - 1]), np.log(frequency[first])
    share = (-3 - gain_db[first - 1]) / (gain_db[first] - gain_db[first - 1])
    return float(np.exp(low + share * (high - low))), float(gain_db.max())


# ------------------------------------------------------------------------------
# Tracking runs
# ------------------------------------------------------------------------------

def tracking_run(table, divide, cycles, settle=SETTLE, drift=None, offsets=None, jitter=0.0, seed=0, strict=True):
    """Run from the calibrated start and return the window of cycles after settle.

    The output is the divider's timing at each reference edge, late positive,
    and the detector sees it less the offsets. The window must be locked and
    tracking throughout with no cycle slip, or LoopNotLocked is raised,
    unless strict is false, which returns the run with locked false. The
    model has no edge counter, so a slip does not drop its lock flag.
    """
    table = rate_table(table, divide)
    logic, band, code, gain = calibrated_logic(table, divide)
    plant = Plant(table, divide, REFERENCE_PERIOD, jitter=jitter, seed=seed, band=band, code=code,
                  drift=drift, offsets=offsets)
    result = SampledLoop(logic, plant).run(settle + cycles)
    window = slice(settle, settle + cycles)

    output = result["phase_error"][window]
    seen = output if offsets is None else output - np.asarray(offsets)[window]
    sigma = math.sqrt(np.var(seen) + jitter ** 2)
    held = int(np.count_nonzero(result["lock"][window] & result["tracking"][window]
                                & ~result["loss_event"][window]))
    slipped = slips(result["phase_error"][max(settle - 1, 0):settle + cycles])
    locked = held == cycles and not slipped
    if not locked and strict:
        raise LoopNotLocked("N = %d: lock held in %d of %d cycles after %d, %d cycle slips, detector sigma %.3g ps"
                            % (divide, held, cycles, settle, slipped, sigma * 1e12))

    frequency = divide / REFERENCE_PERIOD
    return {"output": output, "sigma": sigma, "band": band, "code": code, "locked": locked,
            "gain_p": logic.gears.kp_track / UNIT * gain / frequency,
            "gain_i": logic.gears.ki_track / UNIT * gain / frequency}


def random_jitter(table, sources, edges, divide=16, seed=1, cycles=RJ_CYCLES, settle=SETTLE, segment=None,
                  strict=True):
    """Output jitter density, random jitter from 10 kHz to 25 MHz, and the split by source.

    The split is linear: each DCO source through |1 - H|^2 and each edge
    source through |H|^2, with H the linearised loop at the run's detector
    sigma. The remainder is the run's density less the sum of the split.
    Welch segments of SEGMENT cycles, or the whole run when it is shorter,
    must resolve 10 kHz. With strict false a run that loses lock gives its
    figures too, with locked false.
    """
    carrier = divide / REFERENCE_PERIOD
    length = _next_power_of_two(settle + cycles)
    drift, offsets = noise_inputs(sources, edges, carrier, REFERENCE_PERIOD, length, seed)
    run = tracking_run(table, divide, cycles, settle, summed(drift, length), summed(offsets, length),
                       strict=strict)

    frequency, power = density(run["output"], REFERENCE_PERIOD, segment or min(SEGMENT, cycles))
    rj = integrated_jitter(frequency, power, BAND_LOW, BAND_HIGH, method="linear")

    # Linear split
    grid = frequency[1:]
    transfer = linear_transfer(grid, run["gain_p"], run["gain_i"], run["sigma"])
    parts = {}
    for source in sources:
        free = free_timing_density(source, carrier, REFERENCE_PERIOD, grid)
        parts[source.name] = free * np.abs(1 - transfer) ** 2
    for edge in edges:
        parts[edge.name] = edge_density(edge, REFERENCE_PERIOD) * np.abs(transfer) ** 2
    remainder = power[1:] - sum(parts.values())

    contributions = {name: integrated_jitter(grid, part, BAND_LOW, BAND_HIGH, method="linear")
                     for name, part in parts.items()}
    return {"rj": rj, "sigma": run["sigma"], "frequency": grid, "density": power[1:], "parts": parts,
            "remainder": remainder, "contributions": contributions,
            "remainder_rj": quadrature_remainder(rj, contributions.values()), "carrier": carrier,
            "folded": folded_jitter(sources, carrier), "locked": run["locked"]}


def quadrature_remainder(total, parts):
    """The jitter that the parts leave unexplained, so that the parts and it add in quadrature to total.

    It is negative, with the same rule sign(r) r^2 + sum(parts^2) = total^2,
    when the parts add up to more than the total.
    """
    parts = np.asarray(list(parts), dtype=float)
    if not (math.isfinite(total) and total >= 0):
        raise ValueError("total jitter must be finite and not negative, got %r" % total)
    if not np.all(np.isfinite(parts)) or np.any(parts < 0):
        raise ValueError("parts must be finite and not negative, got %r" % (parts,))
    left = total ** 2 - float(np.sum(parts ** 2))
    return math.copysign(math.sqrt(abs(left)), left)


def folded_jitter(sources, carrier, period=REFERENCE_PERIOD):
    """Free-running DCO jitter above half the reference rate, which sampling folds into the band."""
    if not sources:
        return 0.0
    grid = np.logspace(math.log10(0.5 / period), math.log10(1e3 / period), 400)
    phase = sum(source.scaled(carrier).phase_density(grid) for source in sources)
    return integrated_jitter(grid, jitter_density(phase, carrier), grid[0], grid[-1])


def tone_sequence(tones_hz, amplitude, cycles, window, seed, period=REFERENCE_PERIOD):
    """Reference phase tones on the FFT bins of a window, seconds at each edge, and their bins."""
    bins = sorted({int(round(tone * window * period)) for tone in tones_hz})
    if len(bins) != len(tones_hz) or bins[0] < 1 or bins[-1] >= window // 2 or np.any(np.diff(bins) < 3):
        raise ValueError("tones must fall on distinct bins 3 or more apart below half the rate")
    phases = stream(seed, "tones").uniform(0, 2 * np.pi, len(bins))
    edge = np.arange(cycles)
    signal = sum(amplitude * np.sin(2 * np.pi * b * edge / window + p) for b, p in zip(bins, phases))
    return signal, np.array(bins)


def jitter_transfer(table, sources, edges, divide, seed=1, cycles=JTF_CYCLES, settle=SETTLE,
                    tones_hz=TONES_HZ, groups=TONE_GROUPS, share=TONE_SHARE, jitter=0.0):
    """|H| at reference phase tones, with the -3 dB bandwidth and the peaking.

    A pilot run without tones gives the detector sigma, and the tones of each
    group together carry share of it. Each group runs twice on the same
    noise, with the tones added and subtracted, and half the difference of
    the two outputs keeps the response to the tones while the response to
    the noise mostly cancels.
    """
    if not 1 <= groups <= len(tones_hz):
        raise ValueError("groups must be from 1 to the number of tones")
    carrier = divide / REFERENCE_PERIOD
    length = _next_power_of_two(settle + cycles)
    drift, offsets = noise_inputs(sources, edges, carrier, REFERENCE_PERIOD, length, seed)
    drift, offsets = summed(drift, length), summed(offsets, length)
    pilot = tracking_run(table, divide, PILOT_CYCLES, settle, drift, offsets, jitter, seed)

    window = np.hanning(cycles)
    order = sorted(tones_hz)
    frequency, gain_db, sigmas = [], [], [pilot["sigma"]]
    for group in range(groups):
        chosen = order[group::groups]
        amplitude = share * pilot["sigma"] / math.sqrt(len(chosen) / 2)
        tones, bins = tone_sequence(chosen, amplitude, length, cycles, seed + group)
        outputs = []
        for sign in (1, -1):
            run = tracking_run(table, divide, cycles, settle, drift, offsets + sign * tones, jitter, seed)
            outputs.append(run["output"])
            sigmas.append(run["sigma"])
        response = np.fft.rfft(window * (outputs[0] - outputs[1]) / 2)
        reference = np.fft.rfft(window * tones[settle:settle + cycles])
        frequency += list(bins / (cycles * REFERENCE_PERIOD))
        gain_db += list(20 * np.log10(np.abs(response[bins] / reference[bins])))

    frequency, gain_db = np.array(frequency), np.array(gain_db)
    order = np.argsort(frequency)
    frequency, gain_db = frequency[order], gain_db[order]
    bandwidth, peaking = bandwidth_and_peaking(frequency, gain_db)

    # Linearised loop at the mean sigma of the runs
    sigma = float(np.mean(sigmas))
    grid = np.logspace(4, math.log10(0.5 / REFERENCE_PERIOD), 2000)
    linear_db = 20 * np.log10(np.abs(linear_transfer(grid, pilot["gain_p"], pilot["gain_i"], sigma)))
    sampled_bandwidth, sampled_peaking = bandwidth_and_peaking(grid, linear_db)
    return {"bandwidth": bandwidth, "peaking_db": peaking, "tones_hz": frequency, "gain_db": gain_db,
            "sigma": sigma, "gain_p": pilot["gain_p"], "band": pilot["band"],
            "linear_bandwidth": linear_bandwidth(pilot["gain_p"], sigma),
            "sampled_bandwidth": sampled_bandwidth, "sampled_peaking_db": sampled_peaking}


# ------------------------------------------------------------------------------
# Lock time
# ------------------------------------------------------------------------------

def count_delay(seed):
    """Edge counter's sampling delay after the reference edge for one run, drawn from its seed."""
    return float(stream(seed, "count_delay").uniform(*COUNT_DELAYS))


def start_phase(late):
    """Divider phase at the first edge, with the reference a quarter of its period late or early."""
    return QUARTER if late else 1 - QUARTER


def lock_cycles(table, sources, edges, divide, seed, late, bound=LOCK_BOUND, hold=LOCK_HOLD,
                ki_taper=KI_TAPER_RESET):
    """Reference cycles from reset release to the lock flag, and whether the lock then holds.

    The start has the calibrated band and code and the reference a quarter
    of its period late (late true) or early against the divider. The lock
    holds when no cycle slips in the hold cycles after the flag. Cycles is
    None when the flag does not rise within bound.
    """
    for count, what in ((bound, "bound"), (hold, "hold")):
        if isinstance(count, bool) or count != int(count) or count < 1:
            raise ValueError("%s must be a positive count, got %r" % (what, count))
    table = rate_table(table, divide)
    logic, band, code, _ = calibrated_logic(table, divide, ki_taper)
    length = _next_power_of_two(bound + hold)
    drift, offsets = noise_inputs(sources, edges, divide / REFERENCE_PERIOD, REFERENCE_PERIOD, length, seed)
    plant = Plant(table, divide, REFERENCE_PERIOD, band=band, code=code, phase=start_phase(late),
                  drift=summed(drift, length), offsets=summed(offsets, length))
    loop = SampledLoop(logic, plant, count_delay=count_delay(seed))
    for cycle in range(int(bound)):
        record = loop.step()
        if record["lock"]:
            errors = [record["phase_error"]] + [loop.step()["phase_error"] for _ in range(int(hold))]
            return cycle, slips(errors) == 0
    return None, False


def lock_time(table, sources, edges, seeds=LOCK_SEEDS, rates=RATES, bound=LOCK_BOUND, hold=LOCK_HOLD, first_seed=0,
              ki_taper=KI_TAPER_RESET):
    """Worst lock time in seconds over rates, seeds and both signs of the start error, and every run.

    Every start takes its own noise seed, counting up from first_seed, so
    that the starts are independent. A run whose flag does not rise within
    bound, or whose lock does not hold, makes the worst infinite and is
    listed in failures.
    """
    runs = []
    seed = first_seed
    for divide in rates:
        for _ in range(seeds):
            for late in (False, True):
                cycles, held = lock_cycles(table, sources, edges, divide, seed, late, bound, hold, ki_taper)
                runs.append({"divide": divide, "seed": seed, "late": late, "cycles": cycles, "held": held})
                seed += 1
    if not runs:
        raise ValueError("no lock runs")
    failures = [run for run in runs if run["cycles"] is None or not run["held"]]
    worst = math.inf if failures else max(run["cycles"] for run in runs) * REFERENCE_PERIOD
    return {"worst": worst, "failures": failures, "runs": runs}


# ------------------------------------------------------------------------------
# Entry point
# ------------------------------------------------------------------------------

def _dbc(timing_density, carrier):
    return 10 * np.log10((2 * np.pi * carrier) ** 2 * np.asarray(timing_density) / 2)


def model_figures(table, sources, edges, seed=1, lock_seeds=LOCK_SEEDS, rj_cycles=RJ_CYCLES,
                  jtf_cycles=JTF_CYCLES, settle=SETTLE, lock_bound=LOCK_BOUND, tone_groups=TONE_GROUPS):
    """Random jitter at 800 MHz, jitter transfer at each rate and the worst lock time.

    sources are FrequencyNoise of the free-running DCO, scaled to each rate's
    carrier, and edges are EdgeNoise at the detector. Raises LoopNotLocked
    when a tracking run loses lock.
    """
    noise = random_jitter(table, sources, edges, 16, seed, rj_cycles, settle)
    transfer = {divide: jitter_transfer(table, sources, edges, divide, seed, jtf_cycles, settle, groups=tone_groups)
                for divide in RATES}
    lock = lock_time(table, sources, edges, lock_seeds, RATES, lock_bound)

    return {
        "rj_ps": noise["rj"] * 1e12,
        "rj_folded_ps": noise["folded"] * 1e12,
        "sigma_ps": noise["sigma"] * 1e12,
        "rj_contributions_ps": {name: value * 1e12 for name, value in noise["contributions"].items()},
        "jtf": {divide: {"bw_mhz": result["bandwidth"] / 1e6, "peaking_db": result["peaking_db"],
                         "sigma_ps": result["sigma"] * 1e12, "band": result["band"],
                         "linear_bw_mhz": result["linear_bandwidth"] / 1e6,
                         "sampled_bw_mhz": result["sampled_bandwidth"] / 1e6,
                         "sampled_peaking_db": result["sampled_peaking_db"],
                         "tones_hz": result["tones_hz"], "gain_db": result["gain_db"]}
                for divide, result in transfer.items()},
        "lock_time_us": lock["worst"] * 1e6,
        "lock_failures": lock["failures"],
        "lock_runs": lock["runs"],
        "phase_noise": phase_noise_curves(noise),
    }


def phase_noise_curves(noise):
    """Output phase noise of a random-jitter run and each source's share, dBc/Hz in log bins."""
    centres, total = log_bins(noise["frequency"], noise["density"], BAND_LOW, BAND_HIGH)
    parts = {name: log_bins(noise["frequency"], part, BAND_LOW, BAND_HIGH)[1]
             for name, part in noise["parts"].items()}
    remainder = log_bins(noise["frequency"], noise["remainder"], BAND_LOW, BAND_HIGH)[1]
    carrier = noise["carrier"]
    return {"offset_hz": centres, "carrier_hz": carrier, "total_dbc": _dbc(total, carrier),
            "sources_dbc": {name: _dbc(part, carrier) for name, part in parts.items()},
            "remainder_dbc": np.where(remainder > 0, _dbc(np.abs(remainder), carrier), np.nan)}

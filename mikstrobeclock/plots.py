# ==============================================================================
# plots.py  Lock transient, DCO tuning and phase noise figures
# ==============================================================================

from __future__ import annotations

from pathlib import Path

import numpy as np
from matplotlib.backends.backend_agg import FigureCanvasAgg
from matplotlib.figure import Figure

UNITS = {"s": ("time (us)", 1e6), "cycles": ("time (reference cycles)", 1.0)}


def _series(values, what: str, length: int | None = None) -> np.ndarray:
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError) as error:
        raise ValueError(f"{what} is not numeric: {error}") from None
    if array.ndim != 1 or array.size < 2 or (length is not None and array.size != length):
        raise ValueError(f"{what} must hold {length or 'at least 2'} values, got shape {array.shape}")
    if not np.isfinite(array).all():
        raise ValueError(f"{what} holds NaN or infinite values")
    return array


def plot_lock_transient(path: str | Path, time, code, *, unit: str = "s", integrator=None,
                        decisions=None, phase_error=None, model_phase_error=None, gear_shifts=(),
                        lock_time=None, decision_window: int = 16, title: str = "Lock transient") -> Path:
    """Draw the loop's lock transient as a 900 x 600 pixel PNG and return its path.

    time is in seconds (unit "s", drawn in us) or in reference cycles (unit
    "cycles"), and gear_shifts and lock_time are in the same unit. code and
    integrator are in DAC LSB, phase_error is in seconds and decisions are
    the detector outputs, one a reference cycle. model_phase_error, in
    seconds, is drawn over phase_error. A lock_time of None is shown as no
    lock.
    """
    if unit not in UNITS:
        raise ValueError(f"unit must be one of {tuple(UNITS)}, got {unit!r}")
    label, scale = UNITS[unit]
    time = _series(time, "time")
    if np.any(np.diff(time) < 0):
        raise ValueError("time must not decrease")
    code = _series(code, "code", time.size)
    if integrator is not None:
        integrator = _series(integrator, "integrator", time.size)
    if decisions is not None:
        decisions = _series(decisions, "decisions", time.size)
    if phase_error is not None:
        phase_error = _series(phase_error, "phase error", time.size)
    if model_phase_error is not None:
        if phase_error is None:
            raise ValueError("a model phase error needs the phase error it is drawn over")
        model_phase_error = _series(model_phase_error, "model phase error", time.size)
    shifts = np.atleast_1d(np.asarray(gear_shifts, dtype=float))
    if not np.isfinite(shifts).all():
        raise ValueError("gear shift times hold NaN or infinite values")
    if lock_time is not None:
        lock_time = float(lock_time)
        if not np.isfinite(lock_time):
            raise ValueError(f"lock time is not finite: {lock_time!r}")
    if decision_window < 1:
        raise ValueError("decision window must be at least 1")

    # Layout
    panels = 1 + (phase_error is not None) + (decisions is not None)
    figure = Figure(figsize=(9, 6), dpi=100)
    FigureCanvasAgg(figure)
    axes = figure.subplots(panels, 1, sharex=True, squeeze=False)[:, 0]
    x = time * scale

    # DAC code and integrator
    top = axes[0]
    top.step(x, code, where="post", color="tab:blue", linewidth=1.2, label="DAC code")
    if integrator is not None:
        top.plot(x, integrator, color="tab:orange", linewidth=0.8, label="integrator")
    top.set_ylabel("code (LSB)")

    # Phase error and decisions
    row = 1
    if phase_error is not None:
        axes[row].plot(x, phase_error * 1e12, color="tab:purple", linewidth=1.0, label="transistors")
        if model_phase_error is not None:
            axes[row].plot(x, model_phase_error * 1e12, color="tab:cyan", linewidth=1.0, linestyle="--",
                           label="model")
            axes[row].legend(loc="upper right", fontsize="small")
        axes[row].axhline(0, color="black", linewidth=0.5)
        axes[row].set_ylabel("phase error (ps)")
        row += 1
    if decisions is not None:
        axes[row].step(x, decisions, where="post", color="0.7", linewidth=0.6, label="decision")
        if decisions.size >= decision_window:
            kernel = np.ones(decision_window) / decision_window
            mean = np.convolve(decisions, kernel, mode="valid")
            axes[row].plot(x[decision_window - 1:], mean, color="tab:green", linewidth=1.2,
                           label=f"mean of {decision_window}")
        axes[row].set_ylabel("early decision")
        axes[row].legend(loc="upper right", fontsize="small")

    # Gear shifts and lock
    for axis in axes:
        for index, shift in enumerate(shifts):
            axis.axvline(shift * scale, color="0.4", linestyle="--", linewidth=0.8,
                         label="gear shift" if axis is top and index == 0 else None)
        if lock_time is not None:
            axis.axvline(lock_time * scale, color="tab:red", linewidth=1.2,
                         label="lock" if axis is top else None)
        axis.grid(True, linewidth=0.3)
    if lock_time is None:
        top.text(0.99, 0.04, "no lock", transform=top.transAxes, ha="right", color="tab:red")

    top.legend(loc="upper right", fontsize="small")
    top.set_title(title)
    axes[-1].set_xlabel(label)
    figure.align_ylabels(axes)
    figure.tight_layout()

    path = Path(path)
    figure.savefig(path, format="png", dpi=100)
    return path


def _edge(value, what: str, last: int):
    if value is None:
        return None
    if value != int(value) or not 0 <= value <= last:
        raise ValueError(f"{what} must be a whole edge from 0 to {last}, got {value!r}")
    return int(value)


def plot_two_run(path: str | Path, *, settling: dict, step: dict, corner: str, title: str | None = None) -> Path:
    """Draw the two-run form's settling run and transistor step run side by side as a PNG.

    settling holds cycles, code and integrator (LSB), lock_cycle (None for
    no lock) and optionally release_cycle, where the integrator starts to
    run. step holds transistor and model, the phase errors in seconds at
    each reference edge from the same start, balance, the detector's
    balance point in seconds, and optionally error_pct, the model's error
    on the run, first_change, the edge of the first change of decision,
    bang_bang, the bang-bang cycles after it, and release, the edge where
    the integrator starts to run. title names the run above both panels.
    """
    cycles = _series(settling.get("cycles"), "settling cycles")
    code = _series(settling.get("code"), "settling code", cycles.size)
    integrator = _series(settling.get("integrator"), "settling integrator", cycles.size)
    transistor = _series(step.get("transistor"), "step run phase error")
    model = _series(step.get("model"), "model phase error", transistor.size)
    balance = float(step.get("balance", 0.0))
    lock_cycle = settling.get("lock_cycle")
    if not np.isfinite(balance):
        raise ValueError("balance point is not finite")
    last = transistor.size - 1
    first_change = _edge(step.get("first_change"), "first change of decision", last)
    release = _edge(step.get("release"), "integrator release", last)
    bang_bang = int(step.get("bang_bang") or 0)
    if bang_bang < 0 or (first_change is not None and first_change + bang_bang > last):
        raise ValueError(f"{bang_bang} bang-bang cycles do not fit in the run's {transistor.size} edges")
    settling_release = settling.get("release_cycle")

    figure = Figure(figsize=(12, 5), dpi=100)
    FigureCanvasAgg(figure)
    left, right = figure.subplots(1, 2)

    # Settling run
    left.step(cycles, code, where="post", color="tab:blue", linewidth=0.8, label="DAC code")
    left.plot(cycles, integrator, color="tab:orange", linewidth=1.0, label="integrator")
    if settling_release is not None:
        left.axvline(settling_release, color="tab:green", linewidth=1.0, linestyle="--",
                     label=f"integrator released, cycle {int(settling_release)}")
    if lock_cycle is None:
        left.text(0.99, 0.04, "no lock", transform=left.transAxes, ha="right", color="tab:red")
    else:
        left.axvline(lock_cycle, color="tab:red", linewidth=1.2, label=f"lock flag, cycle {int(lock_cycle)}")
    left.set_title(f"Behavioural settling run, {corner} corner", fontsize="medium")
    left.set_xlabel("reference cycles from reset release")
    left.set_ylabel("code (LSB)")
    left.legend(loc="upper right", fontsize="small")
    left.grid(True, linewidth=0.3)

    # Transistor step run
    edges = np.arange(transistor.size)
    if first_change is not None and bang_bang:
        right.axvspan(first_change, first_change + bang_bang, color="0.92",
                      label=f"bang-bang settling, {bang_bang} cycles")
    if first_change is not None:
        right.axvline(first_change, color="tab:red", linewidth=1.0,
                      label=f"first change of decision, edge {first_change}")
    else:
        right.text(0.99, 0.04, "no change of decision", transform=right.transAxes, ha="right", color="tab:red")
    if release is not None:
        right.axvline(release, color="tab:green", linewidth=1.0, linestyle="--",
                      label=f"integrator released, edge {release}")
    right.plot(edges, transistor * 1e12, color="tab:purple", marker="o", markersize=3, linewidth=1.0,
               label="transistors")
    right.plot(edges, model * 1e12, color="tab:cyan", marker="x", markersize=4, linewidth=1.0,
               linestyle="--", label="model, same start")
    right.axhline(balance * 1e12, color="0.4", linewidth=0.8, linestyle=":", label="detector balance")
    right.axhline(0, color="black", linewidth=0.5)
    step_title = f"Transistor step run, {corner} corner"
    if step.get("error_pct") is not None:
        step_title += f", model error {float(step['error_pct']):.2f} %"
    right.set_title(step_title, fontsize="medium")
    right.set_xlabel("reference edges from reset release")
    right.set_ylabel("phase error, reference minus divider (ps)")
    right.legend(loc="upper right", fontsize="small")
    right.grid(True, linewidth=0.3)
    if title:
        figure.suptitle(title, fontsize="medium")
    figure.tight_layout()

    path = Path(path)
    figure.savefig(path, format="png", dpi=100)
    return path


def plot_tuning(path: str | Path, table: dict, *, title: str = "DCO tuning", run: str | None = None) -> Path:
    """Draw each band's frequency at codes 0 and 1023 as one line, 900 x 600 pixels.

    table maps (band, code) to frequency in Hz. run names the run above the title.
    """
    if not table:
        raise ValueError("empty DCO table")
    bands = sorted({band for band, _ in table})
    figure = Figure(figsize=(9, 6))
    FigureCanvasAgg(figure)
    axis = figure.add_subplot(1, 1, 1)
    colours = [f"C{index % 10}" for index in range(len(bands))]
    for band, colour in zip(bands, colours):
        codes = sorted(code for b, code in table if b == band)
        if len(codes) < 2:
            raise ValueError(f"band {band} has fewer than two codes")
        values = _series([table[(band, code)] / 1e6 for code in codes], f"band {band}")
        axis.plot(codes, values, color=colour, linewidth=1.0)
        axis.annotate(str(band), (codes[-1], values[-1]), fontsize=6, xytext=(3, 0),
                      textcoords="offset points", va="center")
    axis.axhspan(600, 800, color="0.9", zorder=0, label="600 to 800 MHz")
    axis.set_xlabel("DAC code")
    axis.set_ylabel("frequency (MHz)")
    axis.set_xlim(0, 1150)
    axis.grid(True, linewidth=0.3)
    axis.legend(loc="upper left", fontsize="small")
    axis.set_title(title)
    if run:
        figure.suptitle(run, fontsize="small")
    figure.tight_layout()
    path = Path(path)
    figure.savefig(path, format="png", dpi=100)
    return path


def plot_phase_noise(path: str | Path, offset, total, sources: dict, *, remainder=None,
                     title: str = "Phase noise at 800 MHz", run: str | None = None) -> Path:
    """Draw the output phase noise and each source's share as a 640 x 420 pixel PNG.

    offset is in Hz and every curve in dBc/Hz on the same offsets. NaN
    points, such as a remainder that falls below zero, are left out. run
    names the run above the title.
    """
    offset = _series(offset, "offset")
    if np.any(offset <= 0) or np.any(np.diff(offset) <= 0):
        raise ValueError("offsets must be positive and rising")
    total = _series(total, "total", offset.size)
    curves = {}
    for name, values in sources.items():
        curves[name] = _series(values, f"source {name}", offset.size)
    if remainder is not None:
        remainder = np.asarray(remainder, dtype=float)
        if remainder.shape != offset.shape or np.isinf(remainder).any():
            raise ValueError(f"remainder must hold {offset.size} values, NaN where absent")

    figure = Figure(figsize=(6.4, 4.2), dpi=100)
    FigureCanvasAgg(figure)
    axis = figure.add_subplot(1, 1, 1)
    axis.semilogx(offset, total, color="black", linewidth=1.6, label="total (model run)")
    for index, (name, values) in enumerate(curves.items()):
        axis.semilogx(offset, values, color=f"C{index % 10}", linewidth=1.0, label=name)
    if remainder is not None:
        axis.semilogx(offset, remainder, color="0.5", linestyle="--", linewidth=1.0,
                      label="remainder (quantisation)")
    axis.set_xlabel("offset (Hz)")
    axis.set_ylabel("phase noise (dBc/Hz)")
    axis.set_xlim(offset[0], offset[-1])
    floor = np.floor(min(np.nanmin(total), *(np.nanmin(values) for values in curves.values())) / 10) * 10
    axis.set_ylim(max(floor, np.nanmax(total) - 80), np.ceil(np.nanmax(total) / 10) * 10 + 5)
    axis.grid(True, which="both", linewidth=0.3)
    axis.legend(loc="lower left", fontsize="x-small", ncol=2)
    axis.set_title(title)
    if run:
        figure.suptitle(run, fontsize="x-small")
    figure.tight_layout()
    path = Path(path)
    figure.savefig(path, format="png", dpi=100)
    return path


def plot_variance_growth(path: str | Path, delay, noisy, quiet, *, intercept: float, slope: float,
                         title: str = "Timing-error variance against delay") -> Path:
    """Draw the timing-error variance of the noisy and quiet runs against delay, with the fit, 900 x 600 pixels.

    delay is in seconds, the variances in s^2, and the fit is intercept +
    slope delay on the noisy variance less the quiet one.
    """
    delay = _series(delay, "delay")
    noisy = _series(noisy, "noisy variance", delay.size)
    quiet = _series(quiet, "quiet variance", delay.size)
    figure = Figure(figsize=(9, 6))
    FigureCanvasAgg(figure)
    axis = figure.add_subplot(1, 1, 1)
    axis.plot(delay * 1e9, noisy * 1e24, "o", markersize=3, color="C0", label="noise sources on")
    axis.plot(delay * 1e9, quiet * 1e24, "s", markersize=3, color="C1", label="noise sources at zero")
    axis.plot(delay * 1e9, (noisy - quiet) * 1e24, ".", markersize=4, color="C2", label="difference")
    axis.plot(delay * 1e9, (intercept + slope * delay) * 1e24, "-", color="C3", linewidth=1.0,
              label="fit to the difference")
    axis.set_xlabel("delay (ns)")
    axis.set_ylabel("variance of the timing-error change (ps^2)")
    axis.grid(True, linewidth=0.3)
    axis.legend(loc="upper left", fontsize="small")
    axis.set_title(title)
    figure.tight_layout()
    path = Path(path)
    figure.savefig(path, format="png", dpi=100)
    return path

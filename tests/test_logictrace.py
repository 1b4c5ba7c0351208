# ==============================================================================
# test_logictrace.py  Cycle trace reader and lock outcome
# ==============================================================================

import pytest

from mikstrobeclock.logictrace import lock_outcome, read_trace


def write(path, rows):
    path.write_text("".join(" ".join(str(v) for v in row) + "\n" for row in rows))
    return path


def trace_rows(lock_at=None, loss_at=None, cycles=100, released=2):
    rows = []
    for cycle in range(cycles):
        rst = 1 if cycle >= released else 0
        lock = 1 if lock_at is not None and cycle - released >= lock_at else 0
        loss = 1 if loss_at is not None and cycle - released >= loss_at else 0
        if loss:
            lock = 0
        rows.append([21.0 + 20 * cycle, rst, cycle % 2, 9, 3361, 26, 8388608 + cycle, 512, lock, loss])
    return rows


def test_lock_rise_and_hold(tmp_path):
    trace = read_trace(write(tmp_path / "t.txt", trace_rows(lock_at=40)))
    assert lock_outcome(trace, 32) == (40, True)
    assert trace["integrator"][0] == pytest.approx(512.0)


def test_loss_inside_window_fails(tmp_path):
    trace = read_trace(write(tmp_path / "t.txt", trace_rows(lock_at=40, loss_at=60)))
    assert lock_outcome(trace, 32) == (40, False)


def test_run_too_short_fails(tmp_path):
    trace = read_trace(write(tmp_path / "t.txt", trace_rows(lock_at=80)))
    assert lock_outcome(trace, 32) == (80, False)


def test_no_lock(tmp_path):
    trace = read_trace(write(tmp_path / "t.txt", trace_rows()))
    assert lock_outcome(trace, 32) == (None, False)


def test_missing_and_garbled(tmp_path):
    with pytest.raises(ValueError):
        read_trace(tmp_path / "absent.txt")
    rows = trace_rows()
    rows[5][3] = "x"
    with pytest.raises(ValueError):
        read_trace(write(tmp_path / "bad.txt", rows))
    path = tmp_path / "short.txt"
    path.write_text("1.0 1 0\n")
    with pytest.raises(ValueError):
        read_trace(path)
    with pytest.raises(ValueError):
        read_trace(write(tmp_path / "empty.txt", []))

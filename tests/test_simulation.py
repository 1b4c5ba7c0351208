# ==============================================================================
# test_simulation.py  Tests of the run helpers
# ==============================================================================

import threading

import pytest

from mikstrobeclock.simulation import ROOT, SPICEINIT, in_parallel, run_label, write_spiceinit


def test_results_keep_the_order_given():
    assert in_parallel([lambda value=value: value * 2 for value in (3, 1, 2)]) == [6, 2, 4]


def test_calls_run_at_once():
    barrier = threading.Barrier(3, timeout=10)
    assert in_parallel([barrier.wait for _ in range(3)]) is not None


def test_failure_is_raised_after_every_call_ends():
    finished = []

    def fail():
        raise RuntimeError("run failed")

    def finish():
        finished.append(True)
        return 1

    with pytest.raises(RuntimeError, match="run failed"):
        in_parallel([fail, finish])
    assert finished == [True]


def test_no_calls():
    assert in_parallel([]) == []


def test_spiceinit_is_never_seen_part_written(tmp_path):
    # Runs in parallel rewrite the start-up file of their shared folder while
    # another ngspice reads it
    write_spiceinit(tmp_path, "first")
    seen = set()
    stop = threading.Event()

    def read():
        while not stop.is_set():
            seen.add((tmp_path / ".spiceinit").read_text())

    reader = threading.Thread(target=read)
    reader.start()
    try:
        in_parallel([lambda n=n: [write_spiceinit(tmp_path, "run%d" % n) for _ in range(300)] for n in range(4)])
    finally:
        stop.set()
        reader.join()
    assert seen == {SPICEINIT}
    assert sorted(path.name for path in tmp_path.iterdir()) == [".spiceinit"]


class _Run:
    def __init__(self, folder, name="typical"):
        self.folder = folder
        self.name = name


def test_run_label_names_command_corner_and_folder_within_the_project():
    label = run_label("benches/dco.py", _Run(ROOT / "build" / "signoff" / "x" / "typical", "slow"))
    commit, rest = label.split(": ", 1)
    assert commit
    assert rest == "benches/dco.py at slow, in build/signoff/x/typical"


def test_run_label_keeps_a_folder_outside_the_project_whole(tmp_path):
    label = run_label("benches/model.py", _Run(tmp_path))
    assert label.endswith("benches/model.py at typical, in %s" % tmp_path)

import importlib.util
import sys
import threading
import time
from pathlib import Path

import numpy as np
import pytest

from hebe.measure import MeasurementError

BENCH = Path(__file__).resolve().parent.parent / "bench"


def bench_module(name):
    sys.path.insert(0, str(BENCH))
    spec = importlib.util.spec_from_file_location(name, BENCH / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


detector = bench_module("detector")
blocks = bench_module("blocks")
GRID = np.arange(900.0, 4001.0, 100.0)


def counted(limit):
    """A divider test that passes below a set of failing frequencies, with a log of the points tried."""
    tried = []

    def test(points):
        tried.extend(points)
        return [mhz not in limit for mhz in points]
    return test, tried


def sweep(grid, failing):
    """The upward sweep the search stands in for."""
    best = 0.0
    for mhz in grid:
        if mhz in failing:
            return best
        best = float(mhz)
    raise MeasurementError("no failure")


@pytest.mark.parametrize("edge", [900.0, 1000.0, 1300.0, 1400.0, 2900.0, 3000.0, 3800.0, 3900.0, 4000.0])
def test_search_finds_the_sweep_edge_with_fewer_runs(edge):
    failing = set(GRID[GRID >= edge])
    test, tried = counted(failing)
    assert detector.highest_working(GRID, 5, test) == sweep(GRID, failing)
    assert len(tried) <= 12 and len(set(tried)) == len(tried)


def test_search_stops_at_a_failure_below_the_edge_on_a_coarse_point():
    failing = {1400.0, 1500.0} | set(GRID[GRID >= 3100.0])
    test, _ = counted(failing)
    assert detector.highest_working(GRID, 5, test) == 1300.0 == sweep(GRID, failing)


def test_search_fails_when_the_top_works():
    test, _ = counted(set())
    with pytest.raises(MeasurementError, match="top of the sweep"):
        detector.highest_working(GRID, 5, test)


def test_search_refuses_an_empty_grid():
    with pytest.raises(MeasurementError):
        detector.highest_working([], 5, lambda points: [])


def test_runs_keep_to_their_count_and_rank():
    running, most, started = [0], [0], []
    lock = threading.Lock()

    def job(name):
        with lock:
            running[0] += 1
            most[0] = max(most[0], running[0])
            started.append(name)
        time.sleep(0.02)
        with lock:
            running[0] -= 1
        return name

    with blocks.Runs(2) as runs:
        # two blockers hold the workers while the rest queue up
        first = [runs.submit(job, f"block{k}") for k in range(2)]
        time.sleep(0.005)
        late = [runs.submit(job, f"late{k}") for k in range(3)]
        urgent = runs.task(0, lambda: [runs.submit(job, f"urgent{k}") for k in range(2)]).result()
        assert [future.result() for future in first + late + urgent]
    assert most[0] == 2
    assert started[2:4] == ["urgent0", "urgent1"]


def test_runs_pass_on_a_failure_and_drop_the_queue():
    def fails():
        raise ValueError("broken deck")

    with pytest.raises(ValueError, match="broken deck"):
        with blocks.Runs(1) as runs:
            broken = runs.submit(fails)
            time.sleep(0.01)
            runs.submit(time.sleep, 0.05)
            queued = runs.submit(time.sleep, 0.05)
            broken.result()
    assert queued.cancelled()


def test_runs_finish_the_queue_on_a_normal_exit():
    with blocks.Runs(1) as runs:
        queued = [runs.submit(time.sleep, 0.01) for _ in range(3)]
    assert all(future.done() and not future.cancelled() for future in queued)

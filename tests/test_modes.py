import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(Path(__file__).resolve().parent))

import modes  # noqa: E402
from measure import ARRIVAL  # noqa: E402
from ring import BenchError  # noqa: E402
from test_measure import PERIOD, VSUP, clock  # noqa: E402

RIGHT = [ARRIVAL.index(k) / 5 for k in range(5)]
MIRROR = [0, 4 / 5, 3 / 5, 2 / 5, 1 / 5]        # n0, n4, n3, n2, n1


def nodes(time, fractions, period=PERIOD):
    return [clock(time, period / 4 + fraction * period, period) for fraction in fractions]


# JUDGING

def test_right_ring_is_right():
    time = np.arange(0, 20e-9, 1e-12)
    right, detail = modes.judge(time, nodes(time, RIGHT), VSUP)
    assert right
    assert "0.00%" in detail


def test_mirror_mode_is_wrong():
    time = np.arange(0, 20e-9, 1e-12)
    right, _ = modes.judge(time, nodes(time, MIRROR), VSUP)
    assert not right


@pytest.mark.parametrize("shift, expected", [(0.02, True), (-0.02, True), (0.04, False), (-0.04, False)])
def test_spacing_tolerance_either_sign(shift, expected):
    time = np.arange(0, 20e-9, 1e-12)
    fractions = list(RIGHT)
    fractions[3] += shift
    right, _ = modes.judge(time, nodes(time, fractions), VSUP)
    assert right == expected


def test_ring_right_only_before_10_ns_is_wrong():
    time = np.arange(0, 20e-9, 1e-12)
    running = nodes(time, RIGHT)
    stopped = [np.where(time < 9e-9, value, VSUP * (k % 2)) for k, value in enumerate(running)]
    right, detail = modes.judge(time, stopped, VSUP)
    assert not right
    assert "n0 rises" in detail


def test_ring_wrong_before_10_ns_and_right_after_is_right():
    time = np.arange(0, 20e-9, 1e-12)
    late = [np.where(time < 9e-9, mirror, right)
            for mirror, right in zip(nodes(time, MIRROR), nodes(time, RIGHT))]
    right, _ = modes.judge(time, late, VSUP)
    assert right


# STARTS

class FakeSimulation:
    """Right ring at 300 MHz, mirror mode for the states listed, and a record of each run."""

    def __init__(self, mirrored=(), broken=None):
        self.mirrored = set(mirrored)
        self.broken = broken
        self.runs = []

    def __call__(self, folder, name, deck, names, stop, halts=False):
        assert halts
        state = int(name.rsplit("state", 1)[1])
        self.runs.append((state, stop, deck))
        if state == self.broken:
            raise BenchError(f"{name}: transient stopped early")
        time = np.arange(0, stop, 2e-12)
        waves = nodes(time, MIRROR if state in self.mirrored else RIGHT, period=1 / 300e6)
        return time, dict(zip(names, waves))


def test_every_state_runs_once_snapshot_first(monkeypatch):
    fake = FakeSimulation()
    monkeypatch.setattr(modes, "simulate", fake)
    results, period = modes.run_code(Path("."), [], VSUP, 0)
    assert sorted(state for state, _, _ in fake.runs) == list(range(32))
    assert fake.runs[0][0] == modes.SNAPSHOT
    assert all(results.values())
    assert period == pytest.approx(1 / 300e6, rel=1e-3)


def test_starts_after_the_snapshot_use_its_period(monkeypatch):
    fake = FakeSimulation()
    monkeypatch.setattr(modes, "simulate", fake)
    modes.run_code(Path("."), [], VSUP, 0)
    planned = modes.JUDGED_AFTER + modes.SPARE_PERIODS / modes.PLANNING_HZ[0]
    measured = modes.JUDGED_AFTER + modes.SPARE_PERIODS / 300e6
    assert fake.runs[0][1] == pytest.approx(planned, abs=1e-10)
    assert all(stop == pytest.approx(measured, abs=1e-10) for _, stop, _ in fake.runs[1:])


@pytest.mark.parametrize("mirrored", [(0, 31), (31, 0), (7,)])
def test_wrong_starts_are_counted(monkeypatch, mirrored):
    monkeypatch.setattr(modes, "simulate", FakeSimulation(mirrored))
    results, _ = modes.run_code(Path("."), [], VSUP, 63)
    assert sorted(state for state, right in results.items() if not right) == sorted(mirrored)


def test_wrong_snapshot_falls_back_to_planned_length(monkeypatch):
    fake = FakeSimulation(mirrored=(modes.SNAPSHOT,))
    monkeypatch.setattr(modes, "simulate", fake)
    results, period = modes.run_code(Path("."), [], VSUP, 63)
    planned = modes.JUDGED_AFTER + modes.SPARE_PERIODS / modes.PLANNING_HZ[63]
    assert period is None
    assert not results[modes.SNAPSHOT]
    assert all(stop == pytest.approx(planned, abs=1e-10) for _, stop, _ in fake.runs)


def test_failed_simulation_stops_the_bench(monkeypatch):
    monkeypatch.setattr(modes, "simulate", FakeSimulation(broken=12))
    with pytest.raises(BenchError):
        modes.run_code(Path("."), [], VSUP, 0)


def test_deck_sets_each_node_from_its_bit():
    text = modes.deck([], "start", 1.08, 24e-6, 0b00110, 22e-9)
    assert ".ic v(xcore.n0)=0 v(xcore.n1)=1.08 v(xcore.n2)=1.08 v(xcore.n3)=0 v(xcore.n4)=0" in text
    assert "icore=2.4e-05" in text
    assert "wrdata start.dat" in text


def test_deck_halts_at_the_rise_that_ends_the_judged_period():
    text = modes.deck([], "start", 1.08, 24e-6, 0b00110, 22e-9).splitlines()
    assert "stop when v(xcore.n0) lt 0.54" in text
    # output from one step in, so that no halt falls on the first point
    assert "tran 20p 22.00n 0.02n" in text
    # two n0 rises after 10 ns bound the judged period
    assert "while $rises lt 2" in text
    assert "    if time[length(time) - 2] gt 1.000000e-08" in text
    assert text.index("end") < text.index("wrdata start.dat " + " ".join(modes.VECTORS))


def test_bench_outside_signoff_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert modes.main() == 1

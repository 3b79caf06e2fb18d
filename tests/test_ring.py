import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import ring  # noqa: E402


class FakeSimulator:
    """Frequency following (48 + code) to a power, with an optional bow, one transient a code."""

    def __init__(self, hz_per_unit, bow=0.0, levels=None, power=1.0):
        self.hz_per_unit = hz_per_unit
        self.bow = bow
        self.power = power
        self.levels = levels or {}
        self.transients = 0
        self.codes = []

    def run(self, code, vsup, temp=None, tag="", expected=None):
        self.transients += 1
        self.codes.append(code)
        frequency = (self.hz_per_unit * 48 * ((48 + code) / 48) ** self.power
                     * (1 + self.bow * code * (63 - code) / 63 ** 2))
        low, high = self.levels.get(code, (5.0, 95.0))
        return ring.Run(name=f"code{code}", code=code, frequency=frequency, phase_error=0.0,
                        swing_min=100.0, ring_low_max=low, ring_high_min=high, power=300.0, power_bias=80.0)


def nearest_code(simulator):
    frequencies = {code: simulator.run(code, 1.2).frequency for code in range(64)}
    return min(frequencies, key=lambda code: abs(frequencies[code] - ring.TARGET_HZ))


@pytest.mark.parametrize("hz_per_unit, bow, power", [(400e6 / 69, 0.0, 1.0), (400e6 / 80, 0.0, 1.0),
                                                     (400e6 / 60, 0.08, 1.0), (400e6 / 90, -0.08, 1.0),
                                                     (400e6 / 75, 0.3, 1.0), (400e6 / 65, -0.3, 1.0),
                                                     (282.48e6 / 48, 0.12, 0.738)])
def test_search_finds_nearest_code(hz_per_unit, bow, power):
    # the last case follows the trim bench at ss_hot, 1.08 V, where code 0 ran at 282.5 MHz,
    # code 63 at 524.5 MHz and code 31 at 421.8 MHz, 4% above the straight line
    simulator = FakeSimulator(hz_per_unit, bow, power=power)
    best, low, high = ring.trim(simulator, 1.2)
    assert (low.code, high.code) == (0, 63)
    assert best.code == nearest_code(FakeSimulator(hz_per_unit, bow, power=power))
    assert simulator.transients <= ring.SEARCH_RUNS


@pytest.mark.parametrize("hz_per_unit, power", [(282.48e6 / 48, 0.738), (340e6 / 48, 0.62)])
def test_search_on_a_power_law_stops_at_its_first_guess(hz_per_unit, power):
    # the guess from codes 0 and 63 is exact, so the run at it is the last one
    simulator = FakeSimulator(hz_per_unit, power=power)
    best, _, _ = ring.trim(simulator, 1.2)
    assert simulator.codes[:2] == [63, 0]
    assert simulator.transients == 3
    assert best.code == nearest_code(FakeSimulator(hz_per_unit, power=power))


def test_search_with_strong_bow_stays_in_count():
    # the first interpolation from the ends lands about ten codes off
    simulator = FakeSimulator(400e6 / 75, bow=0.9)
    best, _, _ = ring.trim(simulator, 1.2)
    assert simulator.transients <= ring.SEARCH_RUNS
    assert best.code == nearest_code(FakeSimulator(400e6 / 75, bow=0.9))


def test_search_stops_at_its_count():
    # a strong bow puts the interpolated guess far off, so the corrections run out of transients
    simulator = FakeSimulator(400e6 / 75, bow=-0.8)
    ring.trim(simulator, 1.2)
    assert simulator.transients == ring.SEARCH_RUNS


def test_search_rejects_falling_frequency():
    simulator = FakeSimulator(400e6 / 69)
    simulator.hz_per_unit = -simulator.hz_per_unit
    with pytest.raises(ring.BenchError):
        ring.trim(simulator, 1.2)


@pytest.mark.parametrize("hz_per_unit", [400e6 / 40, 400e6 / 120])
def test_search_out_of_range_ends_at_a_limit(hz_per_unit):
    best, _, _ = ring.trim(FakeSimulator(hz_per_unit), 1.2)
    assert best.code in (0, 63)


def printed(capsys):
    figures = {}
    for line in capsys.readouterr().out.splitlines():
        name, value = line.split(" = ")
        figures[name] = float(value)
    return figures


@pytest.mark.parametrize("levels", [{0: (9.0, 97.0), 63: (4.0, 91.0)}, {0: (4.0, 91.0), 63: (9.0, 97.0)}])
def test_trim_prints_worst_ring_levels_of_three_codes(monkeypatch, capsys, levels):
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    ring.bench_trim(FakeSimulator(400e6 / 69, levels=levels))
    figures = printed(capsys)
    assert figures["ring_low_max_pct"] == 9.0
    assert figures["ring_high_min_pct"] == 91.0
    assert figures["ring_low_max_code0_pct"] == levels[0][0]
    assert figures["ring_high_min_code63_pct"] == levels[63][1]
    assert figures["ring_low_max_trim_pct"] == 5.0


def test_trim_level_of_the_trimmed_code_counts(monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    ring.bench_trim(FakeSimulator(400e6 / 69, levels={21: (12.0, 88.0)}))
    figures = printed(capsys)
    assert figures["code"] == 21
    assert figures["ring_low_max_pct"] == 12.0
    assert figures["ring_high_min_pct"] == 88.0


@pytest.mark.parametrize("hz_per_unit, bow", [(400e6 / 69, 0.0), (400e6 / 80, 0.3),
                                              (400e6 / 60, 0.6), (400e6 / 90, -0.3)])
def test_search_without_ends_finds_nearest_code(hz_per_unit, bow):
    simulator = FakeSimulator(hz_per_unit, bow)
    best, low, high = ring.trim(simulator, 1.2, ends=False)
    assert (low, high) == (None, None)
    assert best.code == nearest_code(FakeSimulator(hz_per_unit, bow))
    assert simulator.transients <= ring.SEARCH_RUNS


@pytest.mark.parametrize("hz_per_unit, end", [(400e6 / 40, 0), (400e6 / 120, 63)])
def test_search_without_ends_out_of_range_ends_at_a_limit(hz_per_unit, end):
    best, _, _ = ring.trim(FakeSimulator(hz_per_unit), 1.2, ends=False)
    assert best.code == end

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import measure  # noqa: E402
from measure import MeasureError  # noqa: E402

CASES = ROOT / "tests" / "cases"
VSUP = 1.2
PERIOD = 2.5e-9
EDGE = 50e-12


# SYNTHETIC CLOCKS

def clock(time, first_rise, period=PERIOD, low=0.0, high=VSUP):
    """Trapezoid clock whose rises cross mid-level at first_rise + n * period."""
    points, levels = [time[0]], [low]
    rise = first_rise - period * np.ceil((first_rise - time[0]) / period)
    while rise < time[-1] + period:
        for moment, level in ((rise - EDGE / 2, low), (rise + EDGE / 2, high),
                              (rise + period / 2 - EDGE / 2, high), (rise + period / 2 + EDGE / 2, low)):
            if moment > points[-1]:
                points.append(moment)
                levels.append(level)
        rise += period
    return np.interp(time, points, levels)


def ring(fractions, periods=10, period=PERIOD, step=1e-12):
    """Five phases rising at the given fractions of the period after ph0."""
    time = np.arange(0, periods * period, step)
    offset = period / 4
    phases = [clock(time, offset + fraction * period, period) for fraction in fractions]
    edges = [measure.rising_crossings(time, value, VSUP / 2) for value in phases]
    return time, phases, edges


RIGHT = [0, 1 / 5, 2 / 5, 3 / 5, 4 / 5]
MIRROR = [0, 3 / 5, 1 / 5, 4 / 5, 2 / 5]


# READER

def test_reader_returns_each_vector():
    time, vectors = measure.read_wrdata(CASES / "wrdata_good.dat", ["ph0", "i"])
    assert np.allclose(time, [0, 1e-10, 2e-10])
    assert np.allclose(vectors["ph0"], [0, 0.6, 1.2])
    assert np.allclose(vectors["i"], [-1e-4, -2e-4, -3e-4])


@pytest.mark.parametrize("case, level", [("repeated", 0.6), ("stalled", 0.7)])
def test_reader_keeps_the_last_row_of_a_repeated_time(case, level):
    time, vectors = measure.read_wrdata(CASES / f"wrdata_{case}.dat", ["ph0", "i"])
    assert np.allclose(time, [0, 1e-10, 2e-10])
    assert np.allclose(vectors["ph0"], [0, level, 1.2])


@pytest.mark.parametrize("case", ["missing", "empty", "ragged", "text", "nan", "backwards", "columns", "skewed"])
def test_reader_rejects_bad_file(case):
    with pytest.raises(MeasureError):
        measure.read_wrdata(CASES / f"wrdata_{case}.dat", ["ph0", "i"])


def test_reader_rejects_wrong_vector_count():
    with pytest.raises(MeasureError):
        measure.read_wrdata(CASES / "wrdata_good.dat", ["ph0"])


# CROSSINGS AND FREQUENCY

def test_crossings_interpolate_rising_edges_only():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    value = np.array([0.0, 1.0, 0.0, 1.0, 0.0])
    assert np.allclose(measure.rising_crossings(time, value, 0.25), [0.25, 2.25])


def test_frequency_of_400_mhz_clock():
    time = np.arange(0, 10 * PERIOD, 1e-12)
    edges = measure.rising_crossings(time, clock(time, 0.3e-9), VSUP / 2)
    assert measure.frequency(edges, 4) == pytest.approx(400e6, rel=1e-6)


def test_frequency_uses_last_periods():
    time = np.arange(0, 20e-9, 1e-12)
    early = clock(time, 0.3e-9, period=5e-9)
    late = clock(time, 0.3e-9, period=PERIOD)
    value = np.where(time < 10.3e-9, early, late)
    edges = measure.rising_crossings(time, value, VSUP / 2)
    assert measure.frequency(edges, 3) == pytest.approx(400e6, rel=1e-6)


def test_frequency_needs_enough_edges():
    with pytest.raises(MeasureError):
        measure.frequency(np.array([1e-9, 3.5e-9]), 3)


# PHASE SPACING

def test_phase_error_of_right_ring_is_zero():
    time, phases, edges = ring(RIGHT)
    start, stop = measure.measured_periods(edges[0], 4)
    assert measure.phase_error_pct(edges, start, stop) < 0.01


def test_phase_error_of_mirror_mode_is_forty_percent():
    time, phases, edges = ring(MIRROR)
    start, stop = edges[0][1], edges[0][-1]
    assert measure.phase_error_pct(edges, start, stop) == pytest.approx(40, abs=0.05)


def test_phase_error_of_swapped_pins_fails():
    time, phases, edges = ring([0, 2 / 5, 1 / 5, 3 / 5, 4 / 5])
    start, stop = edges[0][1], edges[0][-1]
    assert measure.phase_error_pct(edges, start, stop) > 30


@pytest.mark.parametrize("shift", [0.02, -0.02])
def test_phase_error_is_magnitude_of_either_sign(shift):
    time, phases, edges = ring([0, 1 / 5, 2 / 5 + shift, 3 / 5, 4 / 5])
    start, stop = measure.measured_periods(edges[0], 4)
    deviations = measure.phase_deviations(edges, start, stop)
    assert deviations[0] == pytest.approx([0, 100 * shift, -100 * shift, 0, 0], abs=0.01)
    assert measure.phase_error_pct(edges, start, stop) == pytest.approx(2.0, abs=0.01)


@pytest.mark.parametrize("late", [0, 3])
def test_phase_error_takes_worst_period(late):
    time, phases, edges = ring(RIGHT)
    start, stop = measure.measured_periods(edges[0], 4)
    starts = edges[0][(edges[0] >= start) & (edges[0] < stop)]
    index = np.argmin(np.abs(edges[3] - (starts[late] + 3 / 5 * PERIOD)))
    edges[3][index] += 0.025 * PERIOD
    assert measure.phase_error_pct(edges, start, stop) == pytest.approx(2.5, abs=0.01)


def test_phase_error_needs_a_complete_period():
    time, phases, edges = ring(RIGHT)
    with pytest.raises(MeasureError):
        measure.phase_error_pct(edges, edges[0][-1], edges[0][-1] + PERIOD)


# WORST CASES

@pytest.mark.parametrize("values", [[1.0, -2.5, 0.5], [-2.5, 0.5, 1.0], [0.5, 1.0, -2.5]])
def test_largest_magnitude_in_any_order(values):
    assert measure.largest_magnitude(values) == 2.5


@pytest.mark.parametrize("values", [[95.0, 91.0, 99.0], [91.0, 99.0, 95.0], [99.0, 95.0, 91.0]])
def test_smallest_in_any_order(values):
    assert measure.smallest(values) == 91.0


def test_worst_of_nothing_fails():
    with pytest.raises(MeasureError):
        measure.largest_magnitude([])
    with pytest.raises(MeasureError):
        measure.smallest([])


# SWING

@pytest.mark.parametrize("weak", [0, 4])
def test_swing_min_finds_weak_phase(weak):
    time = np.arange(0, 10 * PERIOD, 1e-12)
    phases = [clock(time, 0.3e-9 + k * PERIOD / 5) for k in range(5)]
    phases[weak] = clock(time, 0.3e-9 + weak * PERIOD / 5, low=0.15, high=1.05)
    assert measure.swing_min_pct(time, phases, VSUP, 2 * PERIOD, 8 * PERIOD) == pytest.approx(75.0)


# SUPPLY

def test_average_of_ramp_over_window():
    time = np.linspace(0, 10e-9, 101)
    assert measure.average(time, time, 2.05e-9, 6.05e-9) == pytest.approx(4.05e-9)


def test_supply_power_sign_and_scale():
    time = np.linspace(0, 10e-9, 101)
    current = np.where(np.arange(101) % 10 < 5, -150e-6, -50e-6)
    assert measure.supply_power_uw(time, current, VSUP, 0, 10e-9) == pytest.approx(121.2, rel=0.02)
    assert measure.supply_power_uw(time, np.full(101, -100e-6), VSUP, 1e-9, 9e-9) == pytest.approx(120.0)


def test_average_outside_data_fails():
    time = np.linspace(0, 10e-9, 101)
    with pytest.raises(MeasureError):
        measure.average(time, time, 5e-9, 11e-9)


# START-UP

def startup_case(full_from):
    time = np.arange(0, 30e-9, 1e-12)
    enable = np.interp(time, [0, 2e-9, 2.05e-9, 30e-9], [0, 0, VSUP, VSUP])
    phases = []
    for k in range(5):
        full = clock(time, 4e-9 + k * PERIOD / 5)
        small = clock(time, 4e-9 + k * PERIOD / 5, low=0.3, high=0.9)
        phases.append(np.where(time < full_from, small, full))
    return time, enable, phases


def test_startup_ends_at_first_full_period():
    time, enable, phases = startup_case(full_from=8.5e-9)
    assert measure.startup_time(time, enable, phases, VSUP) == pytest.approx(11.5e-9 - 2.025e-9, abs=2e-12)


def test_startup_without_full_swing_fails():
    time, enable, phases = startup_case(full_from=40e-9)
    with pytest.raises(MeasureError):
        measure.startup_time(time, enable, phases, VSUP)


def test_startup_without_enable_fails():
    time, enable, phases = startup_case(full_from=8.5e-9)
    with pytest.raises(MeasureError):
        measure.startup_time(time, np.zeros_like(time), phases, VSUP)


# RING NODES

def ring_nodes(time, low=0.0, high=VSUP, period=PERIOD):
    """Nodes n0..n4 of a right ring, rising in the order n0, n2, n4, n1, n3."""
    return [clock(time, PERIOD / 4 + measure.ARRIVAL.index(k) / 5 * period, period, low, high)
            for k in range(5)]


def test_falling_crossings_interpolate_falls_only():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    value = np.array([0.0, 1.0, 0.0, 1.0, 0.0])
    assert np.allclose(measure.falling_crossings(time, value, 0.25), [1.75, 3.75])


@pytest.mark.parametrize("values", [[4.0, 9.0, -1.0], [9.0, -1.0, 4.0], [-1.0, 4.0, 9.0]])
def test_largest_in_any_order(values):
    assert measure.largest(values) == 9.0


def test_arrival_edges_follow_ring_order():
    time = np.arange(0, 6 * PERIOD, 1e-12)
    edges = measure.arrival_edges(time, ring_nodes(time), VSUP)
    reference = edges[0][2]
    firsts = [edge[edge >= reference - 1e-12][0] for edge in edges]
    assert np.allclose(np.diff(firsts), PERIOD / 5, atol=2e-12)


def test_arrival_edges_need_five_nodes():
    time = np.arange(0, 6 * PERIOD, 1e-12)
    with pytest.raises(MeasureError):
        measure.arrival_edges(time, ring_nodes(time)[:4], VSUP)


@pytest.mark.parametrize("weak", [0, 3])
def test_ring_levels_find_weak_node(weak):
    time = np.arange(0, 8 * PERIOD, 1e-12)
    nodes = ring_nodes(time)
    nodes[weak] = ring_nodes(time, low=0.12, high=1.02)[weak]
    boundaries = measure.rising_crossings(time, nodes[0], VSUP / 2)[-5:]
    low, high = measure.ring_levels_pct(time, nodes, VSUP, boundaries)
    assert low == pytest.approx(10.0)
    assert high == pytest.approx(85.0)


@pytest.mark.parametrize("late", [0, 3])
def test_ring_levels_take_worst_period(late):
    # n2 stays above 0.18 V through one period alone
    time = np.arange(0, 8 * PERIOD, 1e-12)
    nodes = ring_nodes(time)
    boundaries = measure.rising_crossings(time, nodes[0], VSUP / 2)[-5:]
    period = (time >= boundaries[late] - 2e-12) & (time <= boundaries[late + 1] + 2e-12)
    nodes[2] = np.where(period, np.maximum(nodes[2], 0.18), nodes[2])
    low, high = measure.ring_levels_pct(time, nodes, VSUP, boundaries)
    assert low == pytest.approx(15.0)
    assert high == pytest.approx(100.0)


def test_ring_levels_need_a_period():
    time = np.arange(0, 8 * PERIOD, 1e-12)
    with pytest.raises(MeasureError):
        measure.ring_levels_pct(time, ring_nodes(time), VSUP, np.array([3 * PERIOD]))


def test_level_at_falls_reads_next_node():
    # n1 sits at 0.3 V while n0 falls, and every other node at its rail
    time = np.arange(0, 8 * PERIOD, 1e-12)
    nodes = ring_nodes(time)
    falls = measure.falling_crossings(time, nodes[0], 0.9 * VSUP)
    near = np.any(np.abs(time[:, None] - falls[None, :]) < 20e-12, axis=1)
    nodes[1] = np.where(near, 0.3, nodes[1])
    start, stop = 3 * PERIOD, 7 * PERIOD
    assert measure.level_at_falls_pct(time, nodes, VSUP, 0.9, start, stop) == pytest.approx(25.0, abs=0.1)


def test_level_at_falls_wraps_to_last_node():
    # node 0 is read when node 4 falls, so a lift on n0 alone must show
    time = np.arange(0, 8 * PERIOD, 1e-12)
    nodes = ring_nodes(time)
    falls = measure.falling_crossings(time, nodes[4], 0.5 * VSUP)
    near = np.any(np.abs(time[:, None] - falls[None, :]) < 20e-12, axis=1)
    nodes[0] = np.where(near, 0.48, nodes[0])
    assert measure.level_at_falls_pct(time, nodes, VSUP, 0.5, 3 * PERIOD, 7 * PERIOD) == pytest.approx(40.0, abs=0.1)


def test_level_at_falls_needs_every_node_to_fall():
    time = np.arange(0, 8 * PERIOD, 1e-12)
    nodes = ring_nodes(time)
    nodes[2] = np.full_like(time, VSUP)
    with pytest.raises(MeasureError):
        measure.level_at_falls_pct(time, nodes, VSUP, 0.9, 3 * PERIOD, 7 * PERIOD)


# START MODES

def test_start_spacing_of_right_ring():
    time = np.arange(0, 20e-9, 1e-12)
    assert measure.start_spacing_pct(time, ring_nodes(time), VSUP, 10e-9, 2) < 0.05


def test_start_spacing_of_mirror_mode_is_forty_percent():
    # the mirror mode rises in the order n0, n4, n3, n2, n1
    time = np.arange(0, 20e-9, 1e-12)
    order = [0, 4, 3, 2, 1]
    nodes = [clock(time, PERIOD / 4 + order.index(k) / 5 * PERIOD) for k in range(5)]
    try:
        error = measure.start_spacing_pct(time, nodes, VSUP, 10e-9, 2)
    except MeasureError:
        error = None
    assert error is None or error == pytest.approx(40, abs=0.1)


@pytest.mark.parametrize("node, shift", [(4, 0.04), (1, -0.04)])
def test_start_spacing_of_a_late_or_early_node(node, shift):
    time = np.arange(0, 20e-9, 1e-12)
    nodes = ring_nodes(time)
    nodes[node] = clock(time, PERIOD / 4 + (measure.ARRIVAL.index(node) / 5 + shift) * PERIOD)
    assert measure.start_spacing_pct(time, nodes, VSUP, 10e-9, 2) == pytest.approx(4.0, abs=0.05)


def test_start_spacing_of_a_stopped_ring_fails():
    time = np.arange(0, 20e-9, 1e-12)
    nodes = ring_nodes(time)
    nodes = [np.where(time < 8e-9, value, VSUP / 3) for value in nodes]
    with pytest.raises(MeasureError):
        measure.start_spacing_pct(time, nodes, VSUP, 10e-9, 2)


def test_start_spacing_needs_the_periods_after_the_moment():
    time = np.arange(0, 14e-9, 1e-12)
    with pytest.raises(MeasureError):
        measure.start_spacing_pct(time, ring_nodes(time), VSUP, 10e-9, 2)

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

import os
import sys
from pathlib import Path

import numpy as np


class MeasureError(Exception):
    pass


# READER

def read_wrdata(path, names):
    """Read an ngspice wrdata file written for the vectors in names.

    Returns the time axis and a dict of the vectors by name.
    """
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")

    columns = 2 * len(names)
    rows = []
    with path.open() as handle:
        for number, line in enumerate(handle, start=1):
            fields = line.split()
            if not fields:
                continue
            if len(fields) != columns:
                raise MeasureError(
                    f"{path}:{number}: {len(fields)} columns, expected {columns} for {len(names)} vectors")
            try:
                rows.append([float(field) for field in fields])
            except ValueError:
                raise MeasureError(f"{path}:{number}: not a number in {line.strip()!r}") from None

    if not rows:
        raise MeasureError(f"{path}: no data")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: a value is not finite")

    time = data[:, 0]
    for index in range(1, len(names)):
        if not np.array_equal(data[:, 2 * index], time):
            raise MeasureError(f"{path}: time column of {names[index]} differs from the first")
    if len(time) < 2 or np.any(np.diff(time) <= 0):
        raise MeasureError(f"{path}: time does not increase")

    vectors = {name: data[:, 2 * index + 1] for index, name in enumerate(names)}
    return time, vectors


# EDGES

def rising_crossings(time, value, level):
    index = np.nonzero((value[:-1] < level) & (value[1:] >= level))[0]
    fraction = (level - value[index]) / (value[index + 1] - value[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def first_after(edges, moment):
    later = edges[edges > moment]
    return later[0] if len(later) else None


def measured_periods(edges, periods):
    """The last whole periods of a clock's rising edges, as (start, stop)."""
    if len(edges) < periods + 1:
        raise MeasureError(f"{len(edges)} rising edges, {periods + 1} needed for {periods} periods")
    return edges[-periods - 1], edges[-1]


def frequency(edges, periods):
    start, stop = measured_periods(edges, periods)
    return periods / (stop - start)


# WORST CASES

def largest_magnitude(values):
    values = np.asarray(values, dtype=float)
    if values.size == 0:
        raise MeasureError("no values to judge")
    return float(np.max(np.abs(values)))


def smallest(values):
    values = np.asarray(values, dtype=float)
    if values.size == 0:
        raise MeasureError("no values to judge")
    return float(np.min(values))


# PHASE SPACING

def phase_deviations(edges, start, stop):
    """Spacing deviations from T/5 in pin order, in percent of T, one row per ph0 period.

    edges holds the rising edges of ph0..ph4. Each row follows ph0 at a period's start
    to the first ph1 rise after it, then ph2, ph3, ph4 and the next ph0 rise.
    """
    first = edges[0]
    starts = first[(first >= start) & (first < stop)]
    rows = []
    for begin in starts:
        period_end = first_after(first, begin)
        if period_end is None or period_end > stop:
            continue
        period = period_end - begin

        chain = [begin]
        for pin in list(edges[1:]) + [first]:
            moment = first_after(pin, chain[-1])
            if moment is None:
                break
            chain.append(moment)

        # A chain that runs off the end of the data is dropped rather than judged, because
        # in a mis-ordered ring the chain spans several periods and only the early ones close.
        if len(chain) < len(edges) + 1:
            continue
        spacing = np.diff(chain)
        rows.append((spacing - period / len(edges)) / period * 100)

    if not rows:
        raise MeasureError("no ph0 period in the window has a complete chain of phase edges")
    return np.array(rows)


def phase_error_pct(edges, start, stop):
    return largest_magnitude(phase_deviations(edges, start, stop))


# SWING

def swing_pct(time, value, vsup, start, stop):
    inside = (time >= start) & (time <= stop)
    if not np.any(inside):
        raise MeasureError("no samples in the swing window")
    return (np.max(value[inside]) - np.min(value[inside])) / vsup * 100


def swing_min_pct(time, phases, vsup, start, stop):
    return smallest([swing_pct(time, value, vsup, start, stop) for value in phases])


# SUPPLY

def average(time, value, start, stop):
    if not time[0] <= start < stop <= time[-1]:
        raise MeasureError(f"window {start:.4g} to {stop:.4g} s lies outside the data")
    inside = (time > start) & (time < stop)
    points = np.concatenate(([start], time[inside], [stop]))
    samples = np.concatenate(([np.interp(start, time, value)], value[inside],
                              [np.interp(stop, time, value)]))
    area = np.sum(np.diff(points) * (samples[1:] + samples[:-1]) / 2)
    return area / (stop - start)


def supply_power_uw(time, current, vsup, start, stop):
    """Power drawn from a voltage source, from its ngspice branch current (negative when it delivers)."""
    return -average(time, current, start, stop) * vsup * 1e6


# START-UP

def startup_time(time, enable, phases, vsup):
    """Time from the enable pin's 50% rise to the end of the first ph0 period at full swing."""
    enable_edges = rising_crossings(time, enable, vsup / 2)
    if len(enable_edges) == 0:
        raise MeasureError("enable never rises")
    enabled = enable_edges[0]

    edges = rising_crossings(time, phases[0], vsup / 2)
    edges = edges[edges > enabled]
    for begin, end in zip(edges[:-1], edges[1:]):
        inside = (time >= begin) & (time <= end)
        if all(np.min(value[inside]) < 0.1 * vsup and np.max(value[inside]) > 0.9 * vsup
               for value in phases):
            return end - enabled
    raise MeasureError("no ph0 period after enable reaches full swing on every phase")


# POST SCRIPTS

def post_main(name, compute):
    """Print the figures of compute(folder, vsup) for the run that signoff just made."""
    folder = os.environ.get("SIGNOFF_DIR")
    vdd = os.environ.get("SIGNOFF_VDD")
    if not folder or not vdd:
        sys.exit(f"{name}: SIGNOFF_DIR and SIGNOFF_VDD must be set")
    try:
        results = compute(Path(folder), float(vdd))
    except MeasureError as error:
        sys.exit(f"{name}: {error}")
    for figure, value in results.items():
        print(f"{figure} = {value:.5g}")

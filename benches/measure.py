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

    # At a source's breakpoint ngspice can take steps shorter than the printed digits of time,
    # so a time can repeat. The last row of each repeat is kept, since it ends the steps there.
    repeated = data[1:, 0] == data[:-1, 0]
    data = data[np.concatenate((~repeated, [True]))]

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


def falling_crossings(time, value, level):
    return rising_crossings(time, -value, -level)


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


def largest(values):
    values = np.asarray(values, dtype=float)
    if values.size == 0:
        raise MeasureError("no values to judge")
    return float(np.max(values))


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


# RING NODES

ARRIVAL = (0, 2, 4, 1, 3)       # ring nodes in the order of their rising edges


def arrival_edges(time, nodes, vsup):
    """Rising mid-rail crossings of the ring nodes n0..n4, listed in arrival order."""
    if len(nodes) != len(ARRIVAL):
        raise MeasureError(f"{len(nodes)} ring nodes, {len(ARRIVAL)} expected")
    return [rising_crossings(time, nodes[index], vsup / 2) for index in ARRIVAL]


def ring_levels_pct(time, nodes, vsup, boundaries):
    """Highest low level and lowest high level of the ring nodes, in percent of vdd.

    Each node's low and high levels are its lowest and highest voltage within each period
    between consecutive boundaries.
    """
    if len(boundaries) < 2:
        raise MeasureError(f"{len(boundaries)} period boundaries, at least 2 needed")
    lows, highs = [], []
    for begin, end in zip(boundaries[:-1], boundaries[1:]):
        inside = (time >= begin) & (time <= end)
        if not np.any(inside):
            raise MeasureError(f"no samples from {begin:.4g} to {end:.4g} s")
        for value in nodes:
            lows.append(np.min(value[inside]))
            highs.append(np.max(value[inside]))
    return largest(lows) / vsup * 100, smallest(highs) / vsup * 100


def level_at_falls_pct(time, nodes, vsup, fraction, start, stop):
    """Highest level of node j, in percent of vdd, as node j-1 falls through a fraction of vdd.

    Every node must fall through that level at least once between start and stop.
    """
    levels = []
    for index, value in enumerate(nodes):
        before = nodes[index - 1]
        moments = falling_crossings(time, before, fraction * vsup)
        moments = moments[(moments >= start) & (moments <= stop)]
        if len(moments) == 0:
            raise MeasureError(f"node {(index - 1) % len(nodes)} never falls through "
                               f"{fraction * 100:g}% of vdd in the window")
        levels.extend(np.interp(moments, time, value))
    return largest(levels) / vsup * 100


def start_spacing_pct(time, nodes, vsup, after, periods):
    """Largest spacing error in arrival order, % of T, over the first whole periods of n0 after a moment.

    Raises MeasureError when fewer periods than that follow, or when any of them lacks a
    complete chain of edges in the arrival order.
    """
    edges = arrival_edges(time, nodes, vsup)
    first = edges[0][edges[0] > after]
    if len(first) < periods + 1:
        raise MeasureError(f"{len(first)} n0 rises after {after * 1e9:.3g} ns, {periods + 1} needed")
    rows = phase_deviations(edges, first[0], first[periods])
    if len(rows) < periods:
        raise MeasureError(f"{len(rows)} of {periods} periods have their edges in the arrival order")
    return largest_magnitude(rows)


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


# SETTLING

def settle_time(time, value, level, fraction):
    """Time from which value stays within fraction of level to the end of the data.

    The crossing of the band's edge is interpolated between the last sample outside the band
    and the first one after it.
    """
    if not level or not np.isfinite(level):
        raise MeasureError(f"level {level!r} gives no band to settle in")
    band = fraction * abs(level)
    outside = np.abs(value - level) > band
    if outside[-1]:
        raise MeasureError(f"the last sample lies {abs(value[-1] / level - 1) * 100:.3g}% from the level, "
                           f"outside {fraction * 100:.3g}%")
    if not np.any(outside):
        return time[0]
    last = np.nonzero(outside)[0][-1]
    edge = level + np.sign(value[last] - level) * band
    share = (edge - value[last]) / (value[last + 1] - value[last])
    return time[last] + share * (time[last + 1] - time[last])


def final_level(time, value, flat_for, tolerance):
    """The last value, once the data have stayed within tolerance of it for flat_for seconds."""
    if time[-1] - time[0] < flat_for:
        raise MeasureError(f"the data span {time[-1] - time[0]:.4g} s, shorter than the flat "
                           f"{flat_for:.4g} s that the level needs")
    level = value[-1]
    if not level:
        raise MeasureError("the final value is 0, so no level is settled")
    tail = value[time >= time[-1] - flat_for]
    change = np.max(np.abs(tail - level)) / abs(level)
    if change > tolerance:
        raise MeasureError(f"the last {flat_for:.4g} s move by {change * 100:.3g}% of the final value, "
                           f"more than {tolerance * 100:.3g}%, so it has not settled")
    return level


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

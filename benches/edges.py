#!/usr/bin/env python3
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402
import ring  # noqa: E402
from measure import MeasureError  # noqa: E402

LOW, HIGH = 0.2, 0.8            # edge levels, share of vdd
# the vectors of a ring.py .dat file, in its column order, as ring.Simulator.transient reads them
NAMES = ring.PHASES + ring.RING_NODES + ["en", "supply"]
# ring.py names its runs MODE_codeN with an optional _1.08V or _-20C tag
RUN_NAME = re.compile(r"^(?:trim|pushing|drift)_code(?P<code>\d+)(?:_(?P<tag>-?[0-9.]+)(?P<unit>[VC]))?$")


@dataclass
class RunEdges:
    name: str
    vsup: float
    frequency: float
    rise: dict          # ring node -> mean 20-80% rise time, s
    fall: dict          # ring node -> mean 80-20% fall time, s

    def worst_rise(self):
        return slowest(self.rise)

    def worst_fall(self):
        return slowest(self.fall)


# EDGES

def edges(time, value, vsup, start, stop, low=LOW, high=HIGH):
    """Rising and falling edges of one node as arrays of (begin, end) crossing pairs.

    A rise runs from the last upward crossing of low*vdd to the next upward crossing of
    high*vdd, a fall from the last downward crossing of high*vdd to the next downward crossing
    of low*vdd, so a dip back through a level restarts the edge. Edges that end in
    [start, stop) are kept, so every kept edge is complete in data that run to stop.
    """
    def pairs(begins, ends):
        moments = np.concatenate((begins, ends))
        kinds = np.concatenate((np.zeros(len(begins)), np.ones(len(ends))))
        order = np.argsort(moments, kind="stable")
        moments, kinds = moments[order], kinds[order]
        chosen = np.nonzero((kinds[:-1] == 0) & (kinds[1:] == 1))[0]
        found = np.column_stack((moments[chosen], moments[chosen + 1])) if len(chosen) else np.empty((0, 2))
        return found[(found[:, 1] >= start) & (found[:, 1] < stop)]

    rises = pairs(measure.rising_crossings(time, value, low * vsup),
                  measure.rising_crossings(time, value, high * vsup))
    falls = pairs(measure.falling_crossings(time, value, high * vsup),
                  measure.falling_crossings(time, value, low * vsup))
    return rises, falls


def edge_times(time, nodes, vsup, start, stop, minimum=1):
    """Mean rise and fall time of each node in nodes (name -> voltage) over [start, stop).

    Raises MeasureError when a node has fewer than minimum rises or falls there.
    """
    rise, fall = {}, {}
    for name, value in nodes.items():
        rises, falls = edges(time, value, vsup, start, stop)
        for kind, found in (("rises", rises), ("falls", falls)):
            if len(found) < minimum:
                raise MeasureError(f"{name}: {len(found)} {kind} through {LOW * 100:g}-{HIGH * 100:g}% "
                                   f"of vdd from {start * 1e9:.4g} to {stop * 1e9:.4g} ns, {minimum} needed")
        rise[name] = float(np.mean(rises[:, 1] - rises[:, 0]))
        fall[name] = float(np.mean(falls[:, 1] - falls[:, 0]))
    return rise, fall


def slowest(times):
    """The node with the longest time, and that time."""
    if not times:
        raise MeasureError("no nodes to judge")
    name = max(times, key=times.get)
    return name, times[name]


# RUNS

def supply(name, vectors):
    """vdd of a run: the level that the enable pin settles to, checked against the name's tag."""
    enable = vectors["en"]
    # to the mV, as the inverter's output sits a fraction of a mV off its supply
    vsup = round(float(enable[-1]), 3)
    if not 0.5 < vsup < 2 or enable[0] > vsup / 2:
        raise MeasureError(f"{name}: en runs from {enable[0]:.3g} to {vsup:.3g} V, "
                           "not from low to a supply level")
    match = RUN_NAME.match(name)
    if match and match["unit"] == "V" and abs(float(match["tag"]) - vsup) > 0.01:
        raise MeasureError(f"{name}: en settles at {vsup:.4g} V, not at the name's {match['tag']} V")
    return vsup


def window(time, vectors, vsup, periods=ring.MEASURE_PERIODS):
    """The measured periods of ph0 after enable, as ring.py judges them."""
    running, _ = ring.running_edges(time, vectors, vsup)
    return measure.measured_periods(running, periods)


def read_run(path):
    path = Path(path)
    name = path.stem
    time, vectors = measure.read_wrdata(path, NAMES)
    try:
        vsup = supply(name, vectors)
        start, stop = window(time, vectors, vsup)
        nodes = {node: vectors[node] for node in ring.RING_NODES}
        rise, fall = edge_times(time, nodes, vsup, start, stop)
    except MeasureError as error:
        raise MeasureError(f"{path}: {error}") from None
    return RunEdges(name=name, vsup=vsup, frequency=ring.MEASURE_PERIODS / (stop - start),
                    rise=rise, fall=fall)


def run_files(arguments):
    """The ring.py .dat files named by the arguments: files as given, folders searched through."""
    files = []
    for argument in arguments:
        path = Path(argument)
        if path.is_dir():
            found = sorted(item for item in path.rglob("*.dat") if RUN_NAME.match(item.stem))
            if not found:
                raise MeasureError(f"{path}: no ring bench .dat files (MODE_codeN[_TAG].dat) under it")
            files += found
        elif path.is_file():
            files.append(path)
        else:
            raise MeasureError(f"{path}: no such file or folder")
    return files


def label(path, arguments):
    """A run's path below the folder argument that holds it, e.g. spec/pushing/ss_cold/pushing_code28."""
    for argument in arguments:
        base = Path(argument)
        if base.is_dir() and base in path.parents:
            return str(path.relative_to(base).with_suffix(""))
    return path.stem


# TABLE

def table(runs):
    """Markdown table in ps: each node's rise / fall, then the slowest node of each."""
    nodes = ring.RING_NODES
    lines = ["| Run | vdd | MHz | " + " | ".join(f"{node} rise / fall" for node in nodes)
             + " | worst rise | worst fall |",
             "|---|---|---|" + "---|" * len(nodes) + "---|---|"]
    for title, run in runs:
        cells = [f"{run.rise[node] * 1e12:.0f} / {run.fall[node] * 1e12:.0f}" for node in nodes]
        rise_node, rise = run.worst_rise()
        fall_node, fall = run.worst_fall()
        lines.append(f"| {title} | {run.vsup:.3g} | {run.frequency / 1e6:.1f} | " + " | ".join(cells)
                     + f" | {rise * 1e12:.0f} ({rise_node}) | {fall * 1e12:.0f} ({fall_node}) |")
    return "\n".join(lines)


def main(arguments):
    if not arguments or arguments[0] in ("-h", "--help"):
        print("usage: edges.py FOLDER|FILE.dat ...", file=sys.stderr)
        return 2
    try:
        runs = [(label(path, arguments), read_run(path)) for path in run_files(arguments)]
    except MeasureError as error:
        print(f"edges.py: {error}", file=sys.stderr)
        return 1
    print(f"20-80% edges of the ring nodes in ps, mean over the last {ring.MEASURE_PERIODS} ph0 periods")
    print(table(runs))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))

#!/usr/bin/env python3
"""Phase spacing of the core alone, from the waveforms that benches/core_phase.sp writes."""

import os
import re
import sys
from pathlib import Path


sys.path.insert(0, str(Path(__file__).resolve().parent))
from measure import (MeasureError, frequency, measured_periods, phase_error_pct,  # noqa: E402
                     post_main, read_wrdata, ring_levels_pct, rising_crossings)

NAMES = [f"ph{index}" for index in range(5)]
RING_NODES = [f"n{index}" for index in range(5)]
STAGE_NODES = ["sp", "se", "ne", "sn"]
PERIODS = 4
SUFFIXES = {"a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "meg": 1e6,
            "k": 1e3, "g": 1e9, "t": 1e12}


def phase_figures(path, vsup):
    time, vectors = read_wrdata(path, NAMES + RING_NODES)
    edges = [rising_crossings(time, vectors[name], vsup / 2) for name in NAMES]
    start, stop = measured_periods(edges[0], PERIODS)
    boundaries = edges[0][(edges[0] >= start) & (edges[0] <= stop)]
    low, high = ring_levels_pct(time, [vectors[node] for node in RING_NODES], vsup, boundaries)
    return {
        "freq_mhz": frequency(edges[0], PERIODS) / 1e6,
        "phase_error_pct": phase_error_pct(edges, start, stop),
        "ring_low_max_pct": low,
        "ring_high_min_pct": high,
    }


# NODE CAPACITANCE

def spice_value(text):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[afpnumkgt])?[a-z]*",
                         text.lower())
    if not match:
        raise MeasureError(f"not a SPICE value: {text!r}")
    return float(match.group(1)) * SUFFIXES.get(match.group(2), 1.0)


def subcircuit_lines(path, name):
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    lines = []
    for line in path.read_text().splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    body = None
    for line in lines:
        fields = line.split()
        if not fields:
            continue
        keyword = fields[0].lower()
        if keyword == ".subckt" and len(fields) > 1 and fields[1].lower() == name:
            body = []
        elif keyword == ".ends" and body is not None:
            return body
        elif body is not None:
            body.append(fields)
    raise MeasureError(f"{path}: no complete subcircuit {name}")


def capacitors(path, cell="core"):
    """Every capacitor of the cell as (net, net, farads)."""
    found = []
    for fields in subcircuit_lines(path, cell):
        if not fields[0].lower().startswith("c"):
            continue
        if len(fields) < 4:
            raise MeasureError(f"capacitor {fields[0]} has no value")
        found.append((fields[1], fields[2], spice_value(fields[3])))
    if not found:
        raise MeasureError(f"{path}: subcircuit {cell} holds no capacitors, so it is not an extraction")
    return found


def node_capacitance(path, nodes, cell="core"):
    """Total capacitance on each node in farads, grounded and coupling, from the cell's capacitors."""
    totals = {node: 0.0 for node in nodes}
    for first, second, value in capacitors(path, cell):
        for terminal in (first, second):
            if terminal in totals:
                totals[terminal] += value
    return totals


def stage_node_maxima(path, stages=5):
    """Largest capacitance of each inner stage node over the stages, in farads."""
    names = {group: [f"x{stage}_{group}" for stage in range(stages)] for group in STAGE_NODES}
    totals = node_capacitance(path, [name for group in names.values() for name in group])
    empty = [name for name, value in totals.items() if value <= 0]
    if empty:
        raise MeasureError(f"{path}: no capacitance on {', '.join(empty)}")
    return {group: max(totals[name] for name in group_names) for group, group_names in names.items()}


def figures(folder, vsup):
    results = phase_figures(folder / "core_phase", vsup)
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not netlist:
        raise MeasureError("SIGNOFF_NETLIST is not set")
    text = Path(netlist).read_text() if Path(netlist).is_file() else ""
    if re.search(r"^\*.*core, extracted", text, re.IGNORECASE | re.MULTILINE):
        totals = node_capacitance(netlist, RING_NODES)
        for node, value in totals.items():
            results[f"{node}_ff"] = value * 1e15
        results["node_spread_ff"] = (max(totals.values()) - min(totals.values())) * 1e15
        for group, value in stage_node_maxima(netlist).items():
            results[f"{group}_max_ff"] = value * 1e15
    else:
        print("core_phase_post: the core is the schematic, so no node capacitance is printed",
              file=sys.stderr)
    return results


if __name__ == "__main__":
    post_main("core_phase_post", figures)

#!/usr/bin/env python3
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from measure import (MeasureError, arrival_edges, average, frequency, largest,  # noqa: E402
                     largest_magnitude, level_at_falls_pct, measured_periods, phase_error_pct,
                     post_main, read_wrdata, rising_crossings, ring_levels_pct, smallest)

RING = [f"n{k}" for k in range(5)]
PLAIN = [f"m{k}" for k in range(5)]
PHASES = [f"ph{k}" for k in range(5)]
NAMES = RING + PLAIN + PHASES + ["pull_up", "pull_down"]
SUPPLIES = {"low": 1.08, "nominal": 1.2, "high": 1.32}
PERIODS = 4
PLAIN_PERIODS = 2               # its period settles within 0.02% after the first, so the deck stops sooner
FIGHT_LEVEL = 0.9               # node j-1 falling through 90% of vdd
HEADSTART_LEVEL = 0.5


def supply_figures(time, vectors, vsup):
    ring = [vectors[node] for node in RING]
    ring_edges = rising_crossings(time, ring[0], vsup / 2)
    start, stop = measured_periods(ring_edges, PERIODS)
    plain_edges = rising_crossings(time, vectors["m0"], vsup / 2)
    phase_edges = [rising_crossings(time, vectors[pin], vsup / 2) for pin in PHASES]
    low, high = ring_levels_pct(time, ring, vsup, ring_edges[-PERIODS - 1:])

    # The replica outputs are held by voltage sources, whose branch current is positive
    # when the stage pushes current into the node.
    pull_up = average(time, vectors["pull_up"], start, stop)
    pull_down = -average(time, vectors["pull_down"], start, stop)
    if pull_up <= 0 or pull_down <= 0:
        raise MeasureError(f"replica currents {pull_up:.4g} A up and {pull_down:.4g} A down, "
                           "both must flow")

    return {
        "freq": frequency(ring_edges, PERIODS),
        "plain_freq": frequency(plain_edges, PLAIN_PERIODS),
        "ratio": pull_up / pull_down,
        "low": low,
        "high": high,
        "fight": level_at_falls_pct(time, ring, vsup, FIGHT_LEVEL, start, stop),
        "headstart": level_at_falls_pct(time, ring, vsup, HEADSTART_LEVEL, start, stop),
        "phase_error": phase_error_pct(phase_edges, *measured_periods(phase_edges[0], PERIODS)),
        "node_phase_error": phase_error_pct(arrival_edges(time, ring, vsup), start, stop),
    }


def figures(folder, _vdd):
    runs = {}
    for label, vsup in SUPPLIES.items():
        time, vectors = read_wrdata(Path(folder) / f"core_{vsup:g}", NAMES)
        try:
            runs[label] = supply_figures(time, vectors, vsup)
        except MeasureError as error:
            raise MeasureError(f"{vsup:g} V: {error}") from None
        run = runs[label]
        print(f"{vsup:g} V: {run['freq'] / 1e6:.1f} MHz, plain ring {run['plain_freq'] / 1e6:.1f} MHz, "
              f"Ip/In {run['ratio']:.3f}, ring nodes {run['low']:.1f} to {run['high']:.1f}% of vdd, "
              f"fight {run['fight']:.1f}%, head start {run['headstart']:.1f}%, "
              f"phase error {run['phase_error']:.3f}% (nodes {run['node_phase_error']:.3f}%)", file=sys.stderr)

    nominal, low, high = runs["nominal"], runs["low"], runs["high"]
    every = runs.values()
    return {
        "freq_mhz": nominal["freq"] / 1e6,
        "plain_freq_mhz": nominal["plain_freq"] / 1e6,
        "skew_gain_pct": (nominal["freq"] / nominal["plain_freq"] - 1) * 100,
        "skew_gain_low_pct": (low["freq"] / low["plain_freq"] - 1) * 100,
        "skew_gain_high_pct": (high["freq"] / high["plain_freq"] - 1) * 100,
        "fixed_current_low_pct": (low["freq"] / nominal["freq"] - 1) * 100,
        "fixed_current_high_pct": (high["freq"] / nominal["freq"] - 1) * 100,
        "ip_in_ratio": nominal["ratio"],
        "ip_in_ratio_low": low["ratio"],
        "ip_in_ratio_high": high["ratio"],
        "ring_low_max_pct": largest([run["low"] for run in every]),
        "ring_high_min_pct": smallest([run["high"] for run in every]),
        "fight_level_pct": largest([run["fight"] for run in every]),
        "headstart_pct": largest([run["headstart"] for run in every]),
        "phase_error_pct": largest_magnitude([run["phase_error"] for run in every]),
        "node_phase_error_pct": largest_magnitude([run["node_phase_error"] for run in every]),
    }


if __name__ == "__main__":
    post_main("core_post", figures)

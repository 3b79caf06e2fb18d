#!/usr/bin/env python3
"""Frequency, phase spacing and supply current from the waveforms that benches/typ.sp writes."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from measure import (frequency, measured_periods, phase_deviations, post_main,  # noqa: E402
                     read_wrdata, rising_crossings, supply_power_uw)

NAMES = ["ph0", "ph1", "ph2", "ph3", "ph4", "i(vdd)"]
PERIODS = 4


def figures(path, vsup):
    time, vectors = read_wrdata(path, NAMES)
    edges = [rising_crossings(time, vectors[f"ph{index}"], vsup / 2) for index in range(5)]
    start, stop = measured_periods(edges[0], PERIODS)
    deviations = phase_deviations(edges, start, stop)
    power = supply_power_uw(time, vectors["i(vdd)"], vsup, start, stop)

    results = {"freq_mhz": frequency(edges[0], PERIODS) / 1e6}
    for pin, column in enumerate(deviations.T, start=1):
        results[f"spacing_ph{pin % 5}_pct"] = float(column.mean())
    results["phase_error_pct"] = float(abs(deviations).max())
    results["supply_ua"] = power / vsup
    results["power_uw"] = power
    return results


if __name__ == "__main__":
    post_main("typ_post", lambda folder, vsup: figures(folder / "typ", vsup))

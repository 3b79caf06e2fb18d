#!/usr/bin/env python3
"""Start-up figures from the waveforms that benches/startup.sp writes."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from measure import MeasureError, post_main, read_wrdata, rising_crossings, startup_time  # noqa: E402

NAMES = ["en", "ph0", "ph1", "ph2", "ph3", "ph4"]
CODES = (0, 63)


def start_and_restart(time, vectors, vsup):
    phases = [vectors[f"ph{index}"] for index in range(5)]
    enable = vectors["en"]
    first = startup_time(time, enable, phases, vsup)

    stops = rising_crossings(time, vsup - enable, vsup / 2)
    if len(stops) == 0:
        raise MeasureError("enable never falls, so the restart is not measured")
    after = time >= stops[0]
    second = startup_time(time[after], enable[after], [phase[after] for phase in phases], vsup)
    return first, second


def figures(folder, vsup):
    results = {}
    for code in CODES:
        time, vectors = read_wrdata(Path(folder) / f"startup_code{code}", NAMES)
        first, second = start_and_restart(time, vectors, vsup)
        results[f"start_code{code}_ns"] = first * 1e9
        results[f"restart_code{code}_ns"] = second * 1e9
    results["time_ns"] = max(results.values())
    return results


if __name__ == "__main__":
    post_main("startup_post", figures)

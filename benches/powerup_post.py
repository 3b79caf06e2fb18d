#!/usr/bin/env python3
"""Power-up figures from the waveform that benches/powerup.sp writes.

vrefn's level is its value at the end of the run, once its last microsecond stays within
0.01% of it. The settling times count from the moment vdd reaches 99.9% of its level, the end
of the ramp, to the moment vrefn enters 1% and 0.1% of its level for good.
"""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from measure import MeasureError, final_level, post_main, read_wrdata, rising_crossings, settle_time  # noqa: E402

NAMES = ["vdd", "vrefn"]
FLAT_FOR = 1e-6
FLAT_WITHIN = 1e-4


def figures(folder, vsup):
    time, vectors = read_wrdata(Path(folder) / "powerup", NAMES)
    ramped = rising_crossings(time, vectors["vdd"], 0.999 * vsup)
    if len(ramped) == 0:
        raise MeasureError(f"vdd never reaches 99.9% of {vsup:g} V")
    ramp_end = ramped[0]
    vrefn = vectors["vrefn"]
    level = final_level(time, vrefn, FLAT_FOR, FLAT_WITHIN)
    return {
        "vrefn_mv": level * 1e3,
        "settle_1pct_ns": (settle_time(time, vrefn, level, 0.01) - ramp_end) * 1e9,
        "settle_0p1pct_ns": (settle_time(time, vrefn, level, 0.001) - ramp_end) * 1e9,
    }


if __name__ == "__main__":
    post_main("powerup_post", figures)

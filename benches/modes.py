#!/usr/bin/env python3
import math
import resource
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402
from measure import MeasureError  # noqa: E402
from ring import BenchError, environment, figure, halted_transient, library_lines, report, simulate  # noqa: E402

CURRENTS = {0: 24e-6, 63: 55.5e-6}     # control current at codes 0 and 63
STATES = range(32)                      # bit k is the starting level of node k
SNAPSHOT = 0b01011                      # n0..n4 = 1 1 0 1 0, a state of the running order
JUDGED_AFTER = 10e-9
JUDGED_PERIODS = 1
TOLERANCE_PCT = 3
NODES = [f"n{k}" for k in range(5)]
VECTORS = [f"v(xcore.{node})" for node in NODES]

# TRANSIENT
# The escape from a wrong start is sensitive to the time step. At tt, code 0, from 1 1 1 1 0, a
# 50 ps limit kept the ring in a fast mode that a 5 ps limit leaves within 10 ns, while 20 ps
# followed 5 ps closely. reltol is relaxed to 1e-3, which moved the spacing error judged after
# 10 ns by under 0.1% of T there and saves about a fifth of the run.
STEP = "20p"
OPTIONS = ".option reltol=1e-3"
# Output starts one step in, since a transient halted on its first point would start again.
OUTPUT_FROM = 20e-12

# Every start halts at the second n0 rise after 10 ns, which ends the judged period, so the
# lengths below only bound a start that has not reached it. The snapshot start runs first, bounded
# by these frequencies, which lie about a fifth below the slowest corner of the slowest drawn core
# (floorplan 3). A ring slower than its bound shows too few edges and counts as a wrong start. The
# other starts are then bounded by SPARE_PERIODS of the snapshot start's own period after 10 ns.
PLANNING_HZ = {0: 160e6, 63: 280e6}
SPARE_PERIODS = 2.25


def state_label(state):
    return " ".join(str(state >> k & 1) for k in range(5))


def deck(libraries, name, vsup, current, state, stop):
    levels = " ".join(f"v(xcore.n{k})={vsup if state >> k & 1 else 0:g}" for k in range(5))
    lines = [f"* kamphase modes bench: {current * 1e6:g} uA, n0..n4 = {state_label(state)}"]
    lines += libraries
    lines += [
        f".param vsup={vsup:g} icore={current:g}",
        OPTIONS,
        f".ic {levels}",
        ".control",
        "save " + " ".join(VECTORS),
    ]
    # the run halts at the n0 rise that ends the judged periods, or runs on to stop
    lines += halted_transient(STEP, stop, OUTPUT_FROM, VECTORS[0], vsup / 2, JUDGED_AFTER, JUDGED_PERIODS + 1)
    lines += [
        f"wrdata {name}.dat " + " ".join(VECTORS),
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


# JUDGING

def judge(time_axis, nodes, vsup):
    """Whether a start runs in the intended order after 10 ns, and why."""
    try:
        error = measure.start_spacing_pct(time_axis, nodes, vsup, JUDGED_AFTER, JUDGED_PERIODS)
    except MeasureError as problem:
        return False, str(problem)
    verdict = error <= TOLERANCE_PCT
    return verdict, f"spacing error {error:.2f}% of T"


def running_period(time_axis, nodes, vsup):
    edges = measure.rising_crossings(time_axis, nodes[0], vsup / 2)
    edges = edges[edges > JUDGED_AFTER]
    if len(edges) < 2:
        return None
    return (edges[-1] - edges[0]) / (len(edges) - 1)


# STARTS

def run_code(folder, libraries, vsup, code):
    current = CURRENTS[code]

    def start(state, stop):
        name = f"modes_code{code}_state{state:02d}"
        text = deck(libraries, name, vsup, current, state, stop)
        began = time.monotonic()
        time_axis, vectors = simulate(folder, name, text, NODES, stop, halts=True)
        nodes = [vectors[node] for node in NODES]
        right, detail = judge(time_axis, nodes, vsup)
        report(f"code {code}, n0..n4 = {state_label(state)}: {'right' if right else 'WRONG'}, "
               f"{detail} ({time.monotonic() - began:.1f} s)")
        return right, running_period(time_axis, nodes, vsup)

    def length(period):
        return math.ceil((JUDGED_AFTER + SPARE_PERIODS * period) * 1e10) / 1e10

    right, period = start(SNAPSHOT, length(1 / PLANNING_HZ[code]))
    results = {SNAPSHOT: right}
    if not right:
        period = None
    for state in STATES:
        if state not in results:
            results[state], _ = start(state, length(period or 1 / PLANNING_HZ[code]))
    return results, period


def cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def main():
    began = time.monotonic()
    try:
        folder = Path(environment("SIGNOFF_DIR"))
        vsup = float(environment("SIGNOFF_VDD"))
        libraries = library_lines(benches=("benches/modes.cir",))
        wrong = {}
        for code in CURRENTS:
            results, period = run_code(folder, libraries, vsup, code)
            wrong[code] = sum(not right for right in results.values())
            figure(f"wrong_starts_code{code}", wrong[code])
            if period:
                figure(f"freq_code{code}_mhz", 1e-6 / period)
    except (BenchError, MeasureError) as error:
        print(f"modes.py: {error}", file=sys.stderr)
        return 1
    figure("wrong_starts", sum(wrong.values()))
    report(f"modes: {len(CURRENTS) * len(STATES)} starts in {time.monotonic() - began:.0f} s, "
           f"{cpu_seconds():.0f} CPU s in ngspice")
    return 0


if __name__ == "__main__":
    sys.exit(main())

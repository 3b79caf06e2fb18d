#!/usr/bin/env python3
import os
import re
import resource
import subprocess
import sys
import time
from dataclasses import dataclass
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402
from measure import MeasureError  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
TARGET_HZ = 400e6
LOWEST, HIGHEST = 0, 63
SEARCH_RUNS = 6                 # transients per trim search, retries included
START_CODE = 24                 # first code of a search without the range ends
NOMINAL_STEP = 0.009            # frequency step a code near 400 MHz, share of the frequency
BASE_UNITS = 48                 # DAC units under every code
NOMINAL_VSUP = 1.2
NOMINAL_TEMP = 27
SUPPLY_LIMITS = (1.08, 1.32)
TEMPERATURE_LIMITS = (-20, 85)

# TRANSIENT
# A 10 ps step limit reads 0.08% slow against 2 ps at tt, code 26, and takes half the time of 5 ps.
# 20 ps moved frequency by at most 0.03% from 10 ps and phase error by 0.008% of T (trim bench,
# extracted core, tt and ff_cold, codes 0, 57 and 63), in three quarters of the time.
STEP = "20p"
OUTPUT_FROM = 0.4e-9
ENABLE_AT = 2e-9                # default ten of the bench netlist
BIAS_WINDOW = (0.5e-9, 1.8e-9)
# Over the 152 whole-circuit transients of one whole signoff run, two settling periods
# against three moved the frequency by at most 0.11% (code 63, ff_cold) and the phase error
# by 0.024% of T.
SETTLE_PERIODS = 2
MEASURE_PERIODS = 2
SPARE_PERIODS = 1.75            # first edge comes 1.25 periods after enable, plus margin
ENABLE_GUARD = 0.1e-9           # edges are counted from this long after the enable step

# The first run of a search has no frequency to go by, so its length is planned from this
# code 0 frequency scaled by (48 + code). It lies a third below tt, the slowest corner that
# the trim range covers. A run that still comes out short is repeated once at its own period.
# Code 0 is then planned at half the frequency of code 63, which the whole circuit exceeds
# at every corner (0.53 to 0.65).
PLANNING_HZ_CODE0 = 190e6
PLANNING_MARGIN = 1.1
CODE0_SHARE = 0.5

PHASES = [f"ph{k}" for k in range(5)]
RING_NODES = [f"n{k}" for k in range(5)]
VECTORS = ([f"v({name})" for name in PHASES] + [f"v(xdut.xcore.{name})" for name in RING_NODES]
           + ["v(en)", "i(vdd)"])
STANDARD_CELLS = ("sg13g2_inv_1", "sg13g2_dfrbpq_1")


class BenchError(Exception):
    pass


@dataclass
class Run:
    name: str
    code: int
    frequency: float
    phase_error: float
    swing_min: float
    ring_low_max: float
    ring_high_min: float
    power: float
    power_bias: float
    spacing: tuple = ()         # mean spacing deviation of ph1, ph2, ph3, ph4 and ph0, % of T
    rise: float = 0.0           # slowest ring node's mean 20-80% rise


# SETTINGS

def environment(name):
    value = os.environ.get(name)
    if not value:
        raise BenchError(f"{name} is not set, so this bench must run under signoff")
    return value


def library_lines(benches=("spice/kamphase.spice", "benches/whole.cir")):
    header = Path(environment("SIGNOFF_HEADER"))
    netlist = Path(environment("SIGNOFF_NETLIST"))
    for path in (header, netlist):
        if not path.is_file():
            raise BenchError(f"{path}: no such file")

    lines = [f".include {header}", f".include {netlist}"]
    text = netlist.read_text()
    missing = [cell for cell in STANDARD_CELLS
               if not re.search(rf"^\s*\.subckt\s+{cell}\s", text, re.IGNORECASE | re.MULTILINE)]
    if missing:
        # The kit library comes after the netlist, because ngspice keeps the first definition
        # of a subcircuit and the netlist's own copies must win.
        library = Path(environment("PDK_ROOT")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
        if not library.is_file():
            raise BenchError(f"{library}: no such file, and the netlist lacks {', '.join(missing)}")
        lines.append(f".include {library}")

    for name in benches:
        path = ROOT / name
        if not path.is_file():
            raise BenchError(f"{path}: no such file")
        lines.append(f".include {path}")
    return lines


# SIMULATION

class Simulator:
    def __init__(self, mode):
        self.mode = mode
        self.folder = Path(environment("SIGNOFF_DIR"))
        self.libraries = library_lines()
        self.transients = 0

    def deck(self, name, code, vsup, temp, stop):
        lines = [f"* kamphase ring bench, {self.mode}: code {code}, {vsup:g} V"
                 + ("" if temp is None else f", {temp:g} C")]
        lines += self.libraries
        lines.append(f".param code={code} vsup={vsup:g}")
        if temp is not None:
            # A later .temp replaces the one in the header.
            lines.append(f".temp {temp:g}")
        lines += [".control", "save " + " ".join(VECTORS)]
        lines += halted_transient(STEP, stop, OUTPUT_FROM, "v(ph0)", vsup / 2, ENABLE_AT + ENABLE_GUARD,
                                  SETTLE_PERIODS + MEASURE_PERIODS + 1)
        lines += [
            f"wrdata {name}.dat " + " ".join(VECTORS),
            ".endc",
            ".end",
        ]
        return "\n".join(lines) + "\n"

    def transient(self, name, code, vsup, temp, stop):
        deck = self.deck(name, code, vsup, temp, stop)
        names = PHASES + RING_NODES + ["en", "supply"]
        began = time.monotonic()
        times, vectors = simulate(self.folder, name, deck, names, stop, halts=True)
        self.transients += 1
        report(f"{name}: {time.monotonic() - began:.0f} s to {times[-1] * 1e9:.2f} ns of {stop * 1e9:.1f} ns")
        return times, vectors

    def run(self, code, vsup, temp=None, tag="", expected=None):
        """Simulate one code and reduce it to figures, lengthening the transient once if it was short.

        The transient halts at the ph0 rise that ends its measured periods, so its planned stop
        is only the limit that a ring slower than planned runs into.
        """
        name = f"{self.mode}_code{code}{tag}"
        period = 1 / expected if expected else 1 / (PLANNING_HZ_CODE0 * (48 + code) / 48)
        for attempt in range(2):
            stop = planned_stop(period)
            times, vectors = self.transient(name, code, vsup, temp, stop)
            edges, enabled = running_edges(times, vectors, vsup)
            if len(edges) >= SETTLE_PERIODS + MEASURE_PERIODS + 1:
                return figures(name, code, vsup, times, vectors, edges, enabled)
            if len(edges) < 2 or attempt:
                raise BenchError(f"{name}: {len(edges)} ph0 edges after enable, "
                                 f"{SETTLE_PERIODS + MEASURE_PERIODS + 1} needed")
            period = (edges[-1] - edges[0]) / (len(edges) - 1)
            report(f"{name}: too short at {1e-6 / period:.1f} MHz, run again")


def planned_stop(period):
    """Stop of a whole-circuit transient for a ring of this period, rounded up to 0.1 ns."""
    if not period > 0:
        raise BenchError(f"planned period {period:.4g} s is not positive")
    stop = ENABLE_AT + (SETTLE_PERIODS + MEASURE_PERIODS + SPARE_PERIODS) * period * PLANNING_MARGIN
    return np.ceil(round(stop * 1e10, 6)) / 1e10


def halted_transient(step, stop, start, vector, level, after, rises):
    """ngspice control lines for a transient that halts at the given count of rising crossings
    of vector through level after the moment after, or else runs on to stop.

    Each crossing is found by two breakpoints, one on the first point below level and one on
    the next point at or above it, the two points between which measure.rising_crossings
    places that crossing, so the data end just after the last crossing counted. A crossing
    counts when the point below level lies after the moment, so that no crossing is counted
    that the measurement would place before it. No breakpoint is set on time, which would
    add a time step at that moment.

    start must lie after time 0: ngspice starts a transient halted on its first point again
    from its operating point, in a new plot. The count is kept in a variable, which lives
    outside the plots, so even then it would hold.
    """
    if rises < 1 or not 0 < after < stop or not 0 < start < after:
        raise BenchError(f"no halted transient for {rises} rises after {after:.4g} s "
                         f"from {start:.4g} s of {stop:.4g} s")
    # word operators, since ngspice reads > and < in a command as redirections
    below, above = f"{vector} lt {level:.6g}", f"{vector} ge {level:.6g}"
    ended = [f"  if vecmax(time) ge {stop * (1 - 1e-9):.6e}", "    break", "  end"]
    lines = [
        f"stop when {below}",
        f"tran {step} {stop * 1e9:.2f}n {start * 1e9:.2f}n",
        "set rises = 0",
        f"while $rises lt {rises}",
    ]
    # a transient that has reached its stop cannot be resumed
    lines += ended + ["  delete all", f"  stop when {above}", "  resume"]
    lines += ended + ["  if length(time) gt 1", f"    if time[length(time) - 2] gt {after:.6e}",
                      "      let counted = $rises + 1", "      set rises = \"$&counted\"", "    end", "  end",
                      f"  if $rises lt {rises}", "    delete all", f"    stop when {below}", "    resume", "  end"]
    lines += ["end", "delete all"]
    return lines


def simulate(folder, name, deck, names, stop, halts=False):
    """Run one ngspice deck that writes name.dat, and read back the vectors in names.

    A deck that halts its transient at a count of edges may end before stop, and its caller
    counts the edges, unless ngspice says that it aborted the transient; any other deck must
    reach stop.
    """
    path = folder / f"{name}.sp"
    data = folder / f"{name}.dat"
    data.unlink(missing_ok=True)
    path.write_text(deck)
    run_ngspice(folder, path, name)

    times, vectors = measure.read_wrdata(data, names)
    if times[-1] < stop * (1 - 1e-9) and (not halts or aborted(folder / f"{name}.log")):
        raise BenchError(f"{name}: transient stopped at {times[-1]:.4g} s of {stop:.4g} s")
    return times, vectors


def aborted(log):
    """Whether an ngspice log tells of a transient that ngspice gave up, as on a time step too
    small, rather than one halted at a breakpoint."""
    text = log.read_text(errors="replace").lower() if log.is_file() else ""
    return "aborted" in text or "timestep too small" in text


def run_ngspice(folder, path, name):
    """Run one deck in batch mode; a non-zero exit or an error line in its log fails."""
    log = folder / f"{name}.log"
    result = subprocess.run(["ngspice", "-b", "-o", log.name, path.name], cwd=folder,
                            stdin=subprocess.DEVNULL, stdout=subprocess.DEVNULL, stderr=subprocess.PIPE,
                            text=True)
    errors = [line for line in log.read_text(errors="replace").splitlines()
              if line.lower().startswith("error")] if log.is_file() else []
    if result.returncode != 0 or errors:
        reason = errors[0] if errors else result.stderr.strip() or f"exit status {result.returncode}"
        raise BenchError(f"{name}: ngspice failed ({reason}), see {log}")


def report(message):
    print(message, file=sys.stderr, flush=True)


# FIGURES OF ONE RUN

def running_edges(times, vectors, vsup):
    enable = measure.rising_crossings(times, vectors["en"], vsup / 2)
    if len(enable) != 1:
        raise MeasureError(f"enable rises {len(enable)} times, once expected")
    edges = measure.rising_crossings(times, vectors["ph0"], vsup / 2)
    return edges[edges > enable[0]], enable[0]


def figures(name, code, vsup, times, vectors, ph0_edges, enabled):
    start, stop = measure.measured_periods(ph0_edges, MEASURE_PERIODS)
    edges = [ph0_edges] + [measure.rising_crossings(times, vectors[pin], vsup / 2) for pin in PHASES[1:]]
    phases = [vectors[pin] for pin in PHASES]
    boundaries = ph0_edges[(ph0_edges >= start) & (ph0_edges <= stop)]
    ring_low_max, ring_high_min = measure.ring_levels_pct(
        times, [vectors[node] for node in RING_NODES], vsup, boundaries)

    if BIAS_WINDOW[1] >= enabled:
        raise MeasureError(f"{name}: enable at {enabled:.4g} s falls inside the bias window")
    power = measure.supply_power_uw(times, vectors["supply"], vsup, start, stop)
    bias = measure.supply_power_uw(times, vectors["supply"], vsup, *BIAS_WINDOW)
    if not 0 < bias < power:
        raise MeasureError(f"{name}: bias power {bias:.1f} uW does not fit a running power of {power:.1f} uW")

    deviations = measure.phase_deviations(edges, start, stop)
    # imported here because edges.py reads this module's vector names
    import edges as node_edges
    rise_times, _ = node_edges.edge_times(times, {node: vectors[node] for node in RING_NODES}, vsup,
                                          start, stop)

    run = Run(
        name=name,
        code=code,
        frequency=measure.frequency(ph0_edges, MEASURE_PERIODS),
        phase_error=measure.largest_magnitude(deviations),
        swing_min=measure.swing_min_pct(times, phases, vsup, start, stop),
        ring_low_max=ring_low_max,
        ring_high_min=ring_high_min,
        power=power,
        power_bias=bias,
        spacing=tuple(float(column.mean()) for column in deviations.T),
        rise=node_edges.slowest(rise_times)[1],
    )
    report(f"{name}: {run.frequency / 1e6:.2f} MHz, phase error {run.phase_error:.3f}%, "
           f"swing {run.swing_min:.1f}%, ring nodes {run.ring_low_max:.1f} to {run.ring_high_min:.1f}%, "
           f"{run.power:.1f} uW")
    return run


# TRIM SEARCH

def search(simulate, runs):
    """Interpolate or extrapolate toward 400 MHz until two neighbouring codes bracket it, or
    until the guess falls within half a code of a run made already."""
    while True:
        below = [run for run in runs.values() if run.frequency < TARGET_HZ]
        above = [run for run in runs.values() if run.frequency >= TARGET_HZ]
        if below and above:
            low = max(below, key=lambda run: run.code)
            high = min(above, key=lambda run: run.code)
            if high.code - low.code <= 1:
                return
            first, second, span = low, high, (low.code + 1, high.code - 1)
        else:
            # one side only: extrapolate from the two codes nearest 400 MHz, or stop at the range end
            nearest = sorted(runs.values(), key=lambda run: abs(run.frequency - TARGET_HZ))
            edge = HIGHEST if not above else LOWEST
            if edge in runs or len(nearest) < 2:
                if edge in runs:
                    return
                first = second = nearest[0]
            else:
                first, second = nearest[:2]
            span = (LOWEST, HIGHEST)
        # f follows the DAC current (BASE_UNITS + code) to a power, which a straight line in
        # log f against log current tracks more closely than one in code.
        units = BASE_UNITS + first.code
        if first.code == second.code:
            exponent = NOMINAL_STEP * units
        else:
            exponent = (np.log(second.frequency / first.frequency)
                        / np.log((BASE_UNITS + second.code) / units))
        if not exponent > 0:
            raise BenchError(f"frequency falls with code between codes {first.code} and {second.code}")

        def expected(code):
            return first.frequency * ((BASE_UNITS + code) / units) ** exponent

        guess = units * (TARGET_HZ / first.frequency) ** (1 / exponent) - BASE_UNITS
        if round(guess) in runs:
            # 400 MHz lies within half a code of a run made already, which is then the nearest
            return
        code = int(np.clip(round(guess), *span))
        if simulate(code, expected=expected(code)) is None:
            return


def trim(simulator, vsup, temp=None, ends=True):
    """Trim search; with ends, codes 0 and 63 come first and are returned for their own figures."""
    runs = {}
    budget = SEARCH_RUNS

    def simulate(code, expected=None):
        nonlocal budget
        if code not in runs:
            if budget <= 0:
                return None
            before = simulator.transients
            runs[code] = simulator.run(code, vsup, temp, expected=expected)
            budget -= simulator.transients - before
        return runs[code]

    if ends:
        high = simulate(HIGHEST)
        low = simulate(LOWEST, expected=high.frequency * CODE0_SHARE)
        if high.frequency <= low.frequency:
            raise BenchError(f"frequency falls with code: {low.frequency / 1e6:.1f} MHz at code 0, "
                             f"{high.frequency / 1e6:.1f} MHz at code 63")
    else:
        low = high = None
        simulate(START_CODE)
    search(simulate, runs)

    best = min(runs.values(), key=lambda run: abs(run.frequency - TARGET_HZ))
    report(f"trimmed to code {best.code} after {len(runs)} codes: "
           + ", ".join(f"{c}: {r.frequency / 1e6:.2f}" for c, r in sorted(runs.items())))
    return best, low, high


# MODES

def figure(name, value):
    print(f"{name} = {value:.6g}", flush=True)


def bench_trim(simulator):
    vsup = float(environment("SIGNOFF_VDD"))
    best, low, high = trim(simulator, vsup)
    figure("code", best.code)
    figure("freq_error_pct", (best.frequency / TARGET_HZ - 1) * 100)
    figure("swing_min_pct", best.swing_min)
    judged = {"code0": low, "code63": high, "trim": best}
    for label, run in judged.items():
        figure(f"ring_low_max_{label}_pct", run.ring_low_max)
        figure(f"ring_high_min_{label}_pct", run.ring_high_min)
    figure("ring_low_max_pct", measure.largest([run.ring_low_max for run in judged.values()]))
    figure("ring_high_min_pct", measure.smallest([run.ring_high_min for run in judged.values()]))
    figure("phase_error_code0_pct", low.phase_error)
    figure("phase_error_code63_pct", high.phase_error)
    figure("phase_error_trim_pct", best.phase_error)
    figure("power_uw", best.power)
    figure("f0_mhz", low.frequency / 1e6)
    figure("f63_mhz", high.frequency / 1e6)
    figure("f_trim_mhz", best.frequency / 1e6)
    figure("power_bias_uw", best.power_bias)
    # The extracted core's devices are renumbered and cannot be probed, so the ring and the
    # buffers are given together as the power above the bias share.
    figure("power_core_uw", best.power - best.power_bias)


def bench_pushing(simulator):
    best, _, _ = trim(simulator, NOMINAL_VSUP, ends=False)
    low, high = (simulator.run(best.code, vsup, tag=f"_{vsup:g}V", expected=best.frequency)
                 for vsup in SUPPLY_LIMITS)
    figure("code", best.code)
    figure("f_nominal_mhz", best.frequency / 1e6)
    figure("low_pct", (low.frequency / best.frequency - 1) * 100)
    figure("high_pct", (high.frequency / best.frequency - 1) * 100)
    # a starved pull-up rises slower at a higher supply, a resistive one does not
    for label, run in (("low", low), ("nominal", best), ("high", high)):
        if not run.rise > 0:
            raise MeasureError(f"{run.name}: no ring-node rise time")
        figure(f"rise_{label}_ps", run.rise * 1e12)
    figure("rise_growth_pct", (high.rise / low.rise - 1) * 100)


def bench_drift(simulator):
    vsup = float(environment("SIGNOFF_VDD"))
    best, _, _ = trim(simulator, vsup, NOMINAL_TEMP, ends=False)
    cold, hot = (simulator.run(best.code, vsup, temp, tag=f"_{temp:g}C", expected=best.frequency)
                 for temp in TEMPERATURE_LIMITS)
    figure("code", best.code)
    figure("cold_pct", (cold.frequency / best.frequency - 1) * 100)
    figure("hot_pct", (hot.frequency / best.frequency - 1) * 100)


# TYPICAL RUN
# make typ: one code at the run's own supply and temperature, on the same transient as the
# other whole-circuit runs, with the CPU time of its simulation
TYP_CODE = 27                   # the Makefile's default TRIM


def typ_code(text):
    """The code of a typical run, from signoff's SIGNOFF_CODE (printed as 37.0), or the default."""
    if text is None or not text.strip():
        return TYP_CODE
    try:
        value = float(text)
    except ValueError:
        raise BenchError(f"code {text!r} is not a number") from None
    if not LOWEST <= value <= HIGHEST or value != round(value):
        raise BenchError(f"code {text!r} is not a whole number from {LOWEST} to {HIGHEST}")
    return int(value)


def cpu_seconds():
    """User and system time of the simulations that this process has run and waited for."""
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def bench_typ(simulator):
    vsup = float(environment("SIGNOFF_VDD"))
    code = typ_code(os.environ.get("SIGNOFF_CODE"))
    run = simulator.run(code, vsup)
    figure("code", code)
    figure("freq_mhz", run.frequency / 1e6)
    for pin, value in enumerate(run.spacing, start=1):
        figure(f"spacing_ph{pin % 5}_pct", value)
    figure("phase_error_pct", run.phase_error)
    figure("supply_ua", run.power / vsup)
    figure("power_uw", run.power)
    figure("cpu_s", cpu_seconds())


MODES = {"trim": bench_trim, "pushing": bench_pushing, "drift": bench_drift, "typ": bench_typ}


def main(arguments):
    if len(arguments) != 1 or arguments[0] not in MODES:
        print(f"usage: ring.py {'|'.join(MODES)}", file=sys.stderr)
        return 2
    began = time.monotonic()
    try:
        simulator = Simulator(arguments[0])
        MODES[arguments[0]](simulator)
    except (BenchError, MeasureError) as error:
        print(f"ring.py {arguments[0]}: {error}", file=sys.stderr)
        return 1
    report(f"{arguments[0]}: {simulator.transients} transients in {time.monotonic() - began:.0f} s, "
           f"{cpu_seconds():.0f} CPU s in ngspice")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
